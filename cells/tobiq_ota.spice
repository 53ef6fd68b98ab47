* Tobiq two-stage Miller OTA
.subckt tobiq_ota INP INN OUT IB EN ENB VDD VSS

* bias diode
XM10 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 0.5 uA sunk by the bias block

* tail, 4 units
XM11 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, vdsat under 0.1 V for the 0.2 V left at ss 0 C
XM12 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM13 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM14 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* The pair's n-well is tied to TAIL, which keeps body effect out of the 0.2 V of tail headroom.
XM1A MIRROR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 4 fingers: 400 um2 for 1/f noise, W/L 25 for gm
XM1B MIRROR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1C MIRROR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1D MIRROR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2A STAGE1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matches XM1
XM2B STAGE1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2C STAGE1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2D STAGE1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* first-stage mirror
* Keep MIRROR = Vgs3 + I R3 at least vdsat1 + 50 mV below TAIL = VMID + |Vgs1|. Fast and hot at 1.62 V the
* lvt pair's |Vgs| falls to 0.25 V while the bias current lifts I R3 to 0.36 V, so the mirror runs in weak inversion.
XM3A MIRROR MIRROR SINK3 VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units: W/L 16 in weak inversion, 400 um2 for 1/f noise
XM3B MIRROR MIRROR SINK3 VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3C MIRROR MIRROR SINK3 VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3D MIRROR MIRROR SINK3 VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4A STAGE1 MIRROR SINK4 VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XM3
XM4B STAGE1 MIRROR SINK4 VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4C STAGE1 MIRROR SINK4 VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4D STAGE1 MIRROR SINK4 VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror degeneration
* The kit's nfet_01v8 makes 1.67 to 1.82 times the shot noise of its current (mirror_noise deck, one XM3
* unit), so an undegenerated mirror gave 63 nV/rtHz at the input. About 0.3 V across each resistor brings the mirror's share to about 20 nV/rtHz.
* XR4 is shorter than XR3 to balance the pair, whose drains sit 0.25 V apart.
XR3 SINK3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=634.2 $ about 300k, a width the generator draws
XR4 SINK4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=616.5 $ 2.8% short of XR3, zero systematic offset at tt

* output stage, 10 load units
XM5 OUT STAGE1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA near weak inversion for gm, gate area kept small
XM20 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA
XM21 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM22 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM23 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM24 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM25 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM26 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM27 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM28 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM29 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation
* Cc is small against the 2.5 pF at OUT, so the nulling resistor is about 8/gm of XM5, not 1/gm.
* That puts the zero near the output pole. Keep the capacitance on OUT near 2 pF, because 20 pF
* directly on OUT leaves under 25 degrees of margin.
XR1 STAGE1 COMP VSS sky130_fd_pr__res_high_po w=0.69 l=172.1 $ about 80k
XC1 COMP OUT sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.34 pF: A2's loop crosses unity at 1.98 MHz at ss_1v62_0C and 3.34 MHz at ff_1v98_0C (loop bench, schematic)
* The mirror pole sits near 300 kHz, so GBW is set by gm1/2 and the loop gain at 20 kHz by the full gm1.

* power-down
* Pull STAGE1 down hard against the pair so that XM5 turns off. Keep it long for low leakage onto STAGE1 with EN high.
XM30 STAGE1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks tens of uA with EN low
* Hold OUT at INP with lvt devices, because at ss_1v62_0C VDD - VMID is only 0.81 V. The pair gives about 2.7 kOhm
* at VMID there, so the input tone's 0.34 uA through R1 moves OUT by about 1 mV.
XM31 OUT ENB INP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4.1 kOhm alone at VMID, ss_1v62_0C
XM32 OUT EN INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 18.6 kOhm alone, lifts OUT's hold at ss
.ends tobiq_ota
