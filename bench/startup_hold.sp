* Tobiq reference start-up from a held zero-current state
.param ramp_time=10u
.param en_fall=1
.include bench/fixture.inc
.option method=gear

* Hold the reference's NMOS gate line at VSS while the supply comes up, then
* release it slowly at 50 us. The hold switch is the bench's, on the
* reference's internal net.
VHOLD hold 0 PWL(0 0 10u {vdd} 50u {vdd} 60u 0)
XHOLD xdut.xbias.ng hold 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Time the start from the beginning of the release.
.control
tran 0.1u 300u 0 0.2u uic
meas tran held avg i(vpwr) from=40u to=50u
meas tran settled avg i(vpwr) from=250u to=300u
if settled < 5e-6
  echo "no start within the run: t_start_hold_us is the run's length after the release, a lower bound"
  let t_start_hold_us = 250
else
  let level = 0.9 * settled
  meas tran t_start when i(vpwr)=$&level rise=last
  let t_start_hold_us = max(t_start - 50u, 0) * 1e6
end
let held_ua = held * 1e6
print held_ua
print t_start_hold_us
.endc
.end
