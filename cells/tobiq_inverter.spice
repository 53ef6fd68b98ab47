* Tobiq unity inverter
.subckt tobiq_inverter IN OUT FB VMID IB EN ENB VDD VSS
XOTA VMID VG OUT IB EN ENB VDD VSS tobiq_ota

* matched input and feedback arms
XRIN IN VG VSS sky130_fd_pr__res_high_po w=0.69 l=555.6 $ R3 = R/2, halves the inverter's noise
XRFB FB VG VSS sky130_fd_pr__res_high_po w=0.69 l=555.6 $ R3, same width as the input arm
XCIN VG IN sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ C3, 1.5 pF, above the pair's gate capacitance at VG
XCFB VG FB sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ C3 on the feedback arm too, so the gain stays a flat -1

* estimated wire loads
CWVG VG VSS 15f $ estimated wire load, virtual ground
CWOUT OUT VSS 10f $ estimated wire load, OTA output to the FB junction
.ends tobiq_inverter
