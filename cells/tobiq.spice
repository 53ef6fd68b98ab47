* Tobiq bandpass biquad
.subckt tobiq VDD VSS VMID IN OUT TA0 TA1 TA2 TA3 TB0 TB1 TB2 TB3 EN

* current reference
XBIAS VDD VSS EN ENB IBA IBB IBC tobiq_bias

* lossy integrator A1
XR1 IN VG1 VSS sky130_fd_pr__res_high_po w=0.69 l=2068.8 $ R1 = 0.983 Rq, gain of 0 dB at f0 with the post-filter loss made up
XRQ BP VG1 VSS sky130_fd_pr__res_high_po w=0.69 l=2103.3 $ 0.945 of 2R, pre-distorted for the post-filter tilt and OTA bandwidth
XR4 INV VG1 VSS sky130_fd_pr__res_high_po w=0.69 l=1112.2 $ R = 524k, f0 of 20 kHz near code 6 of the bank
XA1 VG1 BP BP VMID TA0 TA1 TA2 TA3 IBA EN ENB VDD VSS tobiq_integrator

* integrator A2
XR2 BP VG2 VSS sky130_fd_pr__res_high_po w=0.69 l=1112.2 $ R, matched to R4
XA2 VG2 LP LP VMID TB0 TB1 TB2 TB3 IBB EN ENB VDD VSS tobiq_integrator

* inverter A3
XA3 LP INV INV VMID IBC EN ENB VDD VSS tobiq_inverter

* post-filter
XPF BP OUT VSS tobiq_postfilter

* estimated wire loads
CWBP BP VSS 30f $ estimated wire load, BP across A1, A2 and the post-filter
CWLP LP VSS 20f $ estimated wire load, LP to the inverter
CWINV INV VSS 20f $ estimated wire load, inverter output to R4
.ends tobiq
