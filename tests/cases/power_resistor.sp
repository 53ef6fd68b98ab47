* Supply power of a known resistor load
.param vdd=1.8
VSUP vdd 0 PWL(0 0 10u {vdd})
VPWR vdd vdd_ip 0
RLOAD vdd_ip 0 @LOAD@
RBENCH vdd 0 10k

.tran 0.2u 400u
.include @ROOT@/bench/power_measure.inc
.end
