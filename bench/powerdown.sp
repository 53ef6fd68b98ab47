* Tobiq supply current with EN low
.param ramp_time=10u
.param en_fall=100u
.include bench/fixture.inc
.option method=gear

* second filter on 1.98 V, every trim pin high at 1.62 V
* Its pins and EN come from a register on the lowest supply, so each buffer's
* input pfet sees only 0.36 V and must stay off.
VSUP2 vdd2 0 PWL(0 0 {ramp_time} 1.98)
VPWR2 vdd2 vdd2_ip 0
VREF2 vref2 0 PWL(0 0 {ramp_time} 0.99)
RMID2 vref2 vmid2 10k
RSRC2 vref2 in2 1k
VPIN pin 0 PWL(0 0 {ramp_time} 1.62)
VEN2 en2 0 PWL(0 0 {ramp_time} 1.62 {en_fall} 1.62 {en_fall+10n} 0)
XDUT2 vdd2_ip 0 vmid2 in2 out2 pin pin pin pin pin pin pin pin en2 tobiq
CADC2 out2 0 5p

* Average the supply current from 100 to 200 us after EN falls. A bias line
* left floating decays only as 1/t, so a later window would hide it.
.control
echo "powerdown: EN falls at 100 us, supply current averaged from 200 to 300 us"
tran 0.2u 300u uic
meas tran pd_current avg i(vpwr) from=200u to=300u
let pd_current_na = pd_current * 1e9
print pd_current_na
echo "powerdown: the same on 1.98 V with the trim pins high at 1.62 V"
meas tran pd_current_pins avg i(vpwr2) from=200u to=300u
let pd_current_pins_na = pd_current_pins * 1e9
print pd_current_pins_na
.endc
.end
