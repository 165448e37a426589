model_switched_t.spice, switched T of known elements in both states
* ---------------------------------------------------------------------------
* model_switched_t.spice
* Switched-T cell of known elements for the model tests
* ---------------------------------------------------------------------------

* Run from tests/cases with "ngspice -b model_switched_t.spice". The branches
* are those of switched_t in model/crustep.va, with the open switch of each
* state as 1e15 ohm or 1e-24 F.

.param bit = 0

vport1 in  0 dc 0 ac 1 portnum 1 z0=50
vport2 out 0 dc 0 ac 1 portnum 2 z0=50

* Arms and shunt
r1a     in    t     5
r1b     t     out   5
r2      t     a     200
cph     t     a     38f

* Series switch: ron_se 3.7 ohm, coff_se 72 fF
rse     in    out   {bit == 0 ? 3.7 : 1e15}
cse     in    out   {bit == 1 ? 72f : 1e-24}

* Junctions and body of the series switch
cjin    in    b     82f
cjout   out   b     82f
rbody   b     0     5300

* Shunt stack: ron_sh 23 ohm, coff_sh 47 fF
rsh     a     0     {bit == 1 ? 23 : 1e15}
csh     a     0     {bit == 0 ? 47f : 1e-24}

* Port capacitance
cin     in    0     40f
cout    out   0     40f

.control
set num_threads=1
foreach state 0 1
  alterparam bit = $state
  reset
  sp lin 9 2.7g 3.5g
  let Rbase = 50
  set touchstone = model_switched_t_{$state}.s2p
  wrs2p $touchstone
end
.endc
.end
