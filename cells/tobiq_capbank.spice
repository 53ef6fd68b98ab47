* Tobiq trim capacitor bank
.subckt tobiq_capbank FB VG T0 T1 T2 T3 VDD VSS

* fixed C0
XF1 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55 $ unit Cu, 0.70 pF at tt; C0 is 15 units
XF2 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF3 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF4 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF5 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF6 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF7 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF8 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF9 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF10 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF11 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF12 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF13 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF14 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XF15 VG FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55

* binary bank
XB0_1 PLATE0 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB1_1 PLATE1 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB1_2 PLATE1 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB2_1 PLATE2 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB2_2 PLATE2 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB2_3 PLATE2 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB2_4 PLATE2 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB3_1 PLATE3 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB3_2 PLATE3 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB3_3 PLATE3 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB3_4 PLATE3 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB3_5 PLATE3 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB3_6 PLATE3 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB3_7 PLATE3 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
XB3_8 PLATE3 FB sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55

* switches, one unit per capacitor unit
* Tie every body to VG in the isolated p-well, because with the body on VSS
* the switch barely conducts at ss, 0 C and 1.62 V.
XS0_1 PLATE0 T0 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L of least Ron at ss 0 C; 8 units give 1.6 kOhm
XS1_1 PLATE1 T1 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_2 PLATE1 T1 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_1 PLATE2 T2 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_2 PLATE2 T2 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_3 PLATE2 T2 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_4 PLATE2 T2 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_1 PLATE3 T3 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_2 PLATE3 T3 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_3 PLATE3 T3 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_4 PLATE3 T3 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_5 PLATE3 T3 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_6 PLATE3 T3 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_7 PLATE3 T3 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_8 PLATE3 T3 VG VG sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* isolated p-well of the switches
* Give the well diodes area and perimeter in m2 and m. In um2 and um they
* sink microamperes from VG that no source supplies.
XDWELL VG VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=72e-12 perim=36e-6 $ p-well 12 x 6 um
XDDEEP VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=216e-12 perim=60e-6 $ deep n-well 18 x 12 um

* estimated wire loads
CFB FB VSS 200f $ estimated wire load, metal3 bottom plates to substrate
CVG VG VSS 20f $ estimated wire load
CPLATE0 PLATE0 VSS 10f $ estimated wire load
CPLATE1 PLATE1 VSS 10f $ estimated wire load
CPLATE2 PLATE2 VSS 10f $ estimated wire load
CPLATE3 PLATE3 VSS 10f $ estimated wire load

.ends tobiq_capbank
