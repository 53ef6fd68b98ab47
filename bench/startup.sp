* Tobiq reference start-up
.include bench/fixture.inc
.option method=gear

* Time the start from the supply ramp. The IP's supply current follows the
* reference, so the last time it rises through 90% of its settled value is
* when the reference has started.
.control
tran 0.1u 300u uic
meas tran settled avg i(vpwr) from=250u to=300u
let level = 0.9 * settled
meas tran t_start when i(vpwr)=$&level rise=last
let t_start_us = t_start * 1e6
print t_start_us
.endc
.end
