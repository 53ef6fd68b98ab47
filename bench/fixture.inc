* Tobiq transient fixture
* The supply ramps from 0 V in ramp_time, and EN follows it and falls at
* en_fall, which the including deck sets too. VMID comes from a VDD/2 source
* through 10k, IN sits on it through 1k, and OUT carries the ADC's 5 pF. VPWR
* senses the current of the IP's own VDD pin. The trim code is mid-range.
.include cells/tobiq_integrator.spice
.include cells/tobiq_inverter.spice
.include cells/tobiq.spice

VSUP vdd 0 PWL(0 0 {ramp_time} {vdd})
VPWR vdd vdd_ip 0
VREF vref 0 PWL(0 0 {ramp_time} {vdd/2})
RMID vref vmid 10k
RSRC vref in 1k
VEN en 0 PWL(0 0 {ramp_time} {vdd} {en_fall} {vdd} {en_fall+10n} 0)
XDUT vdd_ip 0 vmid in out vdd vdd vdd 0 0 vdd vdd 0 en tobiq
CADC out 0 5p
