* ---------------------------------------------------------------------------
* model_parameters_garbled.spice
* Parameter file with one unreadable value
* ---------------------------------------------------------------------------
.param rbias      = 2.000000e+04
.param rbias_tc   = 0.000000e+00
.model cell_6db_fit bridged_t
+ ra         =  5.000000e+01   ra_tc         =  1.000000e-03
+ rb         =  5.0e+0x1       rb_tc         =  1.000000e-03
+ rs         =  4.300000e+01   rs_tc         =  1.000000e-03
