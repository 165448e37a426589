sine_3g1.spice, 3.1 GHz carrier and its halved copy
* ---------------------------------------------------------------------------
* sine_3g1.spice
* 3.1 GHz carrier for the envelope tests
* ---------------------------------------------------------------------------

* Run from tests/cases with "ngspice -b sine_3g1.spice". v(in) has a peak of
* 0.5 V on 0.1 V, and the equal divider halves it at v(out).

vsource in 0 dc 0 sin(0.1 0.5 3.1g)
rtop    in  out 1k
rbottom out 0   1k

.control
set num_threads=1
tran 5p 1.3n 0 20p
set wr_singlescale
set wr_vecnames
wrdata sine_3g1.txt v(in) v(out)
.endc
.end
