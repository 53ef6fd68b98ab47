* Tobiq supply power
.param ramp_time=10u
.param en_fall=1
.include bench/fixture.inc

.option method=gear
.tran 0.2u 400u uic
.include bench/power_measure.inc
.end
