* The cells of bench ac
* tobiq_integrator, extracted by Magic
.subckt tobiq_integrator VG OUT
.ends
* tobiq_bias
.subckt tobiq_bias VDD VSS
.ends
