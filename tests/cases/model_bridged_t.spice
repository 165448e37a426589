model_bridged_t.spice, bridged T of known elements in both states
* ---------------------------------------------------------------------------
* model_bridged_t.spice
* Bridged-T cell of known elements for the model tests
* ---------------------------------------------------------------------------

* Run from tests/cases with "ngspice -b model_bridged_t.spice". The branches
* are those of bridged_t in model/crustep.va, with the open switch of each
* state as 1e15 ohm or 1e-24 F.

.param bit = 0

vport1 in  0 dc 0 ac 1 portnum 1 z0=50
vport2 out 0 dc 0 ac 1 portnum 2 z0=50

* Arms, bridge and shunt
ra1     in    t     50
ra2     t     out   50
rb      in    out   63
rs      t     a     43
cph     t     a     100f

* Series switch: ron_se 6 ohm, coff_se 12 fF
rse     in    out   {bit == 0 ? 6 : 1e15}
cse     in    out   {bit == 1 ? 12f : 1e-24}

* Junctions and body of the series switch
cjin    in    b     143f
cjout   out   b     143f
rbody   b     0     1900

* Shunt stack: ron_sh 5.5 ohm, coff_sh 93 fF
rsh     a     0     {bit == 1 ? 5.5 : 1e15}
csh     a     0     {bit == 0 ? 93f : 1e-24}

* Port capacitance
cin     in    0     56f
cout    out   0     49f

.control
set num_threads=1
foreach state 0 1
  alterparam bit = $state
  reset
  sp lin 9 2.7g 3.5g
  let Rbase = 50
  set touchstone = model_bridged_t_{$state}.s2p
  wrs2p $touchstone
end
.endc
.end
