* Tobiq bias reference
.subckt tobiq_bias VDD VSS EN ENB IBA IBB IBC

* enable inverter
XEN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long L for low leakage
XEN2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down switches
* With EN low the core's gate lines, SU and NF rest at their off levels, so the
* reference restarts from zero through its start-up branch. The pull-ups sit on
* EN and the pull-downs on ENB, which rests on VSS with EN high.
XOFFPG PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFNG NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFSU SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XMS3 off once NG is down
XOFFNF NF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, its leakage lands on the 1 Mohm filter

* PMOS mirror
* The mirror is lvt to leave the cascode its headroom. A pfet_01v8 mirror needs 1.27 V
* of Vsg at ss, 0 C and res low, which leaves XMNC 0.10 V of vds at 1.62 V, and there
* the DC solution no longer converges.
XMP1 NC PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for output resistance
XMP2 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 ND PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy into the replica

* NMOS pair
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, moderate inversion at 0.5 uA
XMN2A N2 NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units, K = 4
XMN2B N2 NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C N2 NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D N2 NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode
* PG follows VDD, and without the cascode XMN2's drain did too, which moved the
* current 8.6%/V. XRC lifts the gate 0.2 V above NG. The lift vanishes with the
* current, so the cascode conducts for the start-up.
* Keep XMNC's gate small. Its drain is PG, and a large channel couples VDD
* into N2 and NC in step with frequency, which the core then copies to the sinks.
XRC NC NG VSS sky130_fd_pr__res_high_po w=0.69 l=846 $ 400k, 0.2 V at 0.5 uA
XMNC PG NC N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vds of 0.54 V on XMNC and 0.18 V on XMN2 at ss_1v62_0C with res low (psrr operating point, schematic)

* Source resistor
XR1 NS NR1 VSS sky130_fd_pr__res_high_po w=0.69 l=56.9 $ 6 segments of 27.4k; 15% above the first 143k keeps ff_1v98_85C with res low at 54.3 uW (power bench, crossing)
XR2 NR1 NR2 VSS sky130_fd_pr__res_high_po w=0.69 l=56.9
XR3 NR2 NR3 VSS sky130_fd_pr__res_high_po w=0.69 l=56.9
XR4 NR3 NR4 VSS sky130_fd_pr__res_high_po w=0.69 l=56.9
XR5 NR4 NR5 VSS sky130_fd_pr__res_high_po w=0.69 l=56.9
XR6 NR5 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=56.9

* Degenerated replica
* A sink's noise current is 4kT gamma gm / (1 + gm Rs)^2 + 4kT/Rs (gm Rs / (1 + gm Rs))^2,
* close to 4kT/Rs once gm Rs is near 6. The replica matches the sinks, so ND
* carries their gate voltage, Vgs + 0.5 uA Rs.
XMND ND ND SD VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, matches the sinks
XRSD SD VSS VSS sky130_fd_pr__res_high_po w=0.69 l=846 $ Rs = 400k drops 0.2 V, so gm Rs is near 6

* Gate filter
* Each OTA tail copies its sink current, and the tail noise reaches OUT most
* strongly above f0. The filter passes the noise of the core and the replica
* only below fc = 1 / (2 pi (Rf + Rs + 1/gm) Cf), about 15 kHz at tt. Its time
* constant of about 10 us sets most of the start-up time, so keep Cf small.
XRF ND NF VSS sky130_fd_pr__res_high_po w=0.69 l=2124 $ Rf = 1 Mohm, more adds its own noise below fc
XCF1 VSS NF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 gates of 3.3 pF, in inversion with NF near 0.9 V
XCF2 VSS NF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Output sinks
XMOA IBA NF SA VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of XMND, 0.5 uA
XMOB IBB NF SB VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOC IBC NF SC VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSA SA VSS VSS sky130_fd_pr__res_high_po w=0.69 l=846 $ matches XRSD
XRSB SB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=846
XRSC SC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=846

* Output pull-ups
* A pulled-up line turns its OTA's tail and output load off.
XOFFA IBA EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFB IBB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFC IBC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Start-up
* The pull-up gates sit on ENB, VSS while enabled, not on NG, since there their 0.28 pF to the channel put VDD on the
* core's gate line (NG moved 9 mV/V at 20 kHz). XMS3 lifts NG rather than pulling PG, so a
* held NG keeps the replica and the sinks off too. XMS2 holds SU low once NG is up.
XMS1A SU1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 in series, under 0.1 uA at ff_1v98_0C
XMS1B SU2 ENB SU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1C SU3 ENB SU2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1D SU4 ENB SU3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1E SU5 ENB SU4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1F SU6 ENB SU5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1G SU7 ENB SU6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1H SU8 ENB SU7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1I SU9 ENB SU8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1J SU ENB SU9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks far more than the pull-up once NG is up
XMS3 VDD SU NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the start-up overshoot and the current into a held NG

* Estimated wire loads
CW1 NG VSS 20f $ estimated wire load, gate line to the core and start-up
CW2 PG VSS 10f $ estimated wire load
CW3 NS VSS 10f $ estimated wire load, resistor feed
CW4 SU VSS 5f $ estimated wire load
CW5 NF VSS 20f $ estimated wire load, filtered gate line to all sinks
CW6 ND VSS 5f $ estimated wire load

.ends tobiq_bias
