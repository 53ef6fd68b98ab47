* Tobiq reference start-up from a slow supply
.param ramp_time=10m
.param en_fall=1
.include bench/fixture.inc
.option method=gear

* Time the start from the moment VDD passes the bottom of its range (1.62 V).
* With a 10 ms ramp, coupling injects next to nothing, so only a start-up
* branch that acts at DC brings the reference up.
.control
tran 1u 10.5m 0 2u uic
meas tran settled avg i(vpwr) from=10.4m to=10.5m
meas tran t_min when v(vdd)=1.62 rise=1
if settled < 5e-6
  echo "no start within the run: t_start_slow_us is the run's length after VDD reached 1.62 V, a lower bound"
  let t_start_slow_us = (10.5e-3 - t_min) * 1e6
else
  let level = 0.9 * settled
  meas tran t_start when i(vpwr)=$&level rise=last
  let t_start_slow_us = max(t_start - t_min, 0) * 1e6
end
print t_start_slow_us
.endc
.end
