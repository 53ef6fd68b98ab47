* Tobiq supply current with EN low
.param ramp_time=10u
.param en_fall=100u
.include bench/fixture.inc
.option method=gear

* Average the supply current from 100 to 200 us after EN falls. A bias line
* left floating decays only as 1/t, so a later window would hide it.
.control
echo "powerdown: EN falls at 100 us, supply current averaged from 200 to 300 us"
tran 0.2u 300u uic
meas tran pd_current avg i(vpwr) from=200u to=300u
let pd_current_na = pd_current * 1e9
print pd_current_na
.endc
.end
