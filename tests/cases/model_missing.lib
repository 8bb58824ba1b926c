* a model library whose ss_hot section lacks the pedestal charge

.lib tt
.model ctia ctia_integrator
+ cf_low=1.13532e-14
+ cf_high=1.17222e-13
+ gain=13330.3
+ reset_level=0.446117
+ out_limit=2.85197
+ pedestal_charge=1.80658e-15
.endl tt

.lib ss_hot
.model ctia ctia_integrator
+ cf_low=1.34765e-14
+ cf_high=1.33858e-13
+ gain=13775.2
+ reset_level=0.358467
+ out_limit=2.79053
.endl ss_hot
