* Tobiq fixture with a slow supply
* As the transient fixture, but the supply and the mid-supply source rise in
* 10 ms, as a chip's supply may.
.include cells/tobiq_integrator.spice
.include cells/tobiq_inverter.spice
.include cells/tobiq.spice

VSUP vdd 0 PWL(0 0 10m {vdd})
VPWR vdd vdd_ip 0
VREF vref 0 PWL(0 0 10m {vdd/2})
RMID vref vmid 10k
RSRC vref in 1k
XDUT vdd_ip 0 vmid in out vdd vdd vdd 0 0 vdd vdd 0 tobiq
CADC out 0 5p
