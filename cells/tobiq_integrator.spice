* Tobiq integrator
.subckt tobiq_integrator VG OUT FB VMID T0 T1 T2 T3 IB EN ENB VDD VSS
XOTA VMID VG OUT IB EN ENB VDD VSS tobiq_ota
XBUF T0 T1 T2 T3 G0 G1 G2 G3 WP VMID EN ENB VDD VSS tobiq_trimbuf
XBANK FB VG VMID G0 G1 G2 G3 IB WP VDD VSS tobiq_capbank

* bias line bypass
* Hold IB to VDD above the diode's corner. The load gates' wiring and drain overlaps
* to OUT, TAIL and VSS otherwise let IB lag VDD at 400 kHz, and the ten output loads
* put the ripple straight into OUT.
XCIB1 IB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 4 units of 1.6 pF, psrr_400k at ss_1v62_0C rose 2 dB over 2 units
XCIB2 IB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCIB3 IB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCIB4 IB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends tobiq_integrator
