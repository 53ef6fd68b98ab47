* Tobiq reference start-up
.param ramp_time=10u
.param en_fall=1
.include bench/fixture.inc
.option method=gear

* Time the start from the supply ramp. The IP's supply current follows the
* reference, so the last time it rises through 90% of its settled value is
* when the reference has started. A reference that never starts leaves only
* leakage, and then the run's length stands as a lower bound.
.control
tran 0.1u 300u uic
meas tran settled avg i(vpwr) from=250u to=300u
if settled < 5e-6
  echo "no start within the run: t_start_us is the run's length, a lower bound"
  let t_start_us = 300
else
  let level = 0.9 * settled
  meas tran t_start when i(vpwr)=$&level rise=last
  let t_start_us = t_start * 1e6
end
print t_start_us
.endc
.end
