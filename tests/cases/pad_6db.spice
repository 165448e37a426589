pad_6db.spice, matched 6.02 dB pi pad
* ---------------------------------------------------------------------------
* pad_6db.spice
* Matched 6.02 dB pi pad for the Touchstone tests
* ---------------------------------------------------------------------------

* Run from tests/cases with "ngspice -b pad_6db.spice". wrs2p folds its path
* to lower case, so the output name is given relative and in lower case.

vport1 in  0 dc 0 ac 1 portnum 1 z0=50
vport2 out 0 dc 0 ac 1 portnum 2 z0=50

* K = 2 in 50 ohm, so S21 = 0.5 and S11 = S22 = 0
rshunt1 in  0   150
rseries in  out 37.5
rshunt2 out 0   150

.control
set num_threads=1
sp lin 5 2.7g 3.5g
let Rbase = 50
wrs2p pad_6db.s2p
.endc
.end
