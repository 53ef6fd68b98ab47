* Tobiq bias reference
.subckt tobiq_bias VDD VSS IBA IBB IBC

* PMOS mirror
XMP1 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L, Vsd close to XMP2's
XMP2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS pair
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, moderate inversion at 0.5 uA
XMN2A PG NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units, K = 4
XMN2B PG NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C PG NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D PG NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Source resistor
XR1 NS NR1 VSS sky130_fd_pr__res_high_po w=0.69 l=49.5 $ 6 segments, 143 kohm total sets 0.5 uA at tt
XR2 NR1 NR2 VSS sky130_fd_pr__res_high_po w=0.69 l=49.5
XR3 NR2 NR3 VSS sky130_fd_pr__res_high_po w=0.69 l=49.5
XR4 NR3 NR4 VSS sky130_fd_pr__res_high_po w=0.69 l=49.5
XR5 NR4 NR5 VSS sky130_fd_pr__res_high_po w=0.69 l=49.5
XR6 NR5 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=49.5

* Output sinks
XMOA IBA NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of XMN1, 0.5 uA
XMOB IBB NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOC IBC NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start-up
* The pull-up gates sit on NG, so the stack conducts fully while the core is off
* and drops to a few nA once NG rises. XMS3 then releases PG.
XMS1A SU1 NG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 in series, under 0.03 uA after start
XMS1B SU2 NG SU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1C SU3 NG SU2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1D SU NG SU3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks far more than the pull-up once NG is up
XMS3 PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the start-up overshoot

* Estimated wire loads
CW1 NG VSS 20f $ estimated wire load, gate line to all sinks
CW2 PG VSS 10f $ estimated wire load
CW3 NS VSS 10f $ estimated wire load, resistor feed
CW4 SU VSS 5f $ estimated wire load

.ends tobiq_bias
