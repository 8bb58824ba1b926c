* a model library whose gain at tt is not a number

.lib tt
.model ctia ctia_integrator
+ cf_low=1.13532e-14
+ cf_high=1.17222e-13
+ gain=13330.3x
+ reset_level=0.446117
+ out_limit=2.85197
+ pedestal_charge=1.80658e-15
.endl tt
