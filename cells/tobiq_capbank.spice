* Tobiq trim capacitor bank
.subckt tobiq_capbank FB VG VMID T0 T1 T2 T3 IB WP VDD VSS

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
* The body sits on WELL, a few hundred mV under VG, so that no drain or source
* junction conducts when VG moves under overload.
XS0_1 PLATE0 T0 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L of least Ron at ss 0 C; 8 units give 2.6 kOhm with the body on WELL
XS1_1 PLATE1 T1 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_2 PLATE1 T1 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_1 PLATE2 T2 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_2 PLATE2 T2 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_3 PLATE2 T2 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_4 PLATE2 T2 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_1 PLATE3 T3 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_2 PLATE3 T3 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_3 PLATE3 T3 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_4 PLATE3 T3 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_5 PLATE3 T3 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_6 PLATE3 T3 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_7 PLATE3 T3 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_8 PLATE3 T3 VG WELL sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off-plate hold
* An off plate is held at VMID, where an on plate sits, so it never floats and a
* code change moves little charge. The lvt device still conducts with its gate at
* VSS and VMID at 0.81 V.
XH0 PLATE0 T0 HOLD NW sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ least size, 25 kOhm at ss 0 C
XH1 PLATE1 T1 HOLD NW sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 PLATE2 T2 HOLD NW sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH3 PLATE3 T3 HOLD NW sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Return the off plates through 100k, so that their capacitance never loads
* the OTA near its unity-gain frequency. It still holds them within 13% of
* FB's swing at 20 kHz with every unit off.
XRH HOLD VMID VSS sky130_fd_pr__res_high_po w=0.69 l=212.3 $ 100k

* The wells' own junctions are left out, as extraction gives none.

* well bias
* WELL and NW bracket every switch terminal by a few hundred mV, and each stays
* within 1.8 V of both code levels, even at a 1.98 V supply.
XW1 WELL IB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 50 nA from the OTA bias line
* With EN low IB sits at VDD, so WP drops to VMID and XW5A, with XW5B, keeps a
* trickle in both wells. Its current follows VDD, so at 1.98 V it holds WELL
* above 0.18 V and NW below 1.8 V. At 1.8 V and tt both banks' trickles, with
* the current that XW3 mirrors into NW, raise the supply current with EN low
* from 0.32 to 7.16 nA (powerdown bench, extracted integrators, signoff runs on
* commits 72ef245 and 166ab61).
* XW5B's gate stays on VMID, so TRICKLE rests well under VDD with EN high
* rather than at VDD, where its junctions would sit at zero bias.
XW5A TRICKLE WP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series at the longest L of the model, for a few nA
XW5B WELL VMID TRICKLE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW2 WELL WELL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ WELL 0.37 to 0.50 V over corners
XW3 NW WELL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XW2
XW4 NW NW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NW 1.07 V at ss 0 C, 1.60 V at ff 1.98 V

.ends tobiq_capbank
