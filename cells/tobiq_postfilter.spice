* Tobiq output post-filter
.subckt tobiq_postfilter IN OUT VSS

* Rpf, 150 kOhm
XR1 IN MID1 VSS sky130_fd_pr__res_high_po w=0.69 l=105.05 $ 50 kOhm at tt, width of the biquad unit
XR2 MID1 MID2 VSS sky130_fd_pr__res_high_po w=0.69 l=105.05
XR3 MID2 OUT VSS sky130_fd_pr__res_high_po w=0.69 l=105.05

* Cpf, 10 pF
* Place the metal3 bottom plates on VSS to keep their substrate load off OUT.
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF at tt, inside the 30 um limit
XC2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC7 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC8 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* estimated wire loads
COUT OUT VSS 10f $ estimated wire load, plate strap
CMID1 MID1 VSS 5f $ estimated wire load
CMID2 MID2 VSS 5f $ estimated wire load

.ends tobiq_postfilter
