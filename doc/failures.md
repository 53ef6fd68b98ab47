# Design failures

Each failure met while designing Tobiq, with its cause and the fix. Figures are schematic unless a line says otherwise.

## Current reference (tobiq_bias)

- **Output current read wrong in transients.** With trapezoidal integration the source currents rang from step to step, and at ss_1v62_0C the settled output read 0.346 uA or 0.473 uA depending on the step, against 0.395 uA at DC. The transient benches use `.option method=gear`.
- **Start-up current over its 0.1 uA budget at ff.** With the pull-up gates on VSS, eight L = 20 um devices in series still drew 0.111 uA at ff_1v98_0C. The gates were then put on the NMOS gate line, which weakens the stack once the core runs, so four devices drew 27 nA. Their 0.28 pF of gate put VDD on that line (NG moved 9 mV/V at 20 kHz), so the gates are back on VSS and the stack is ten devices long. It draws 88.8 nA at ff_1v98_0C (psrr operating point, schematic).
- **Start-up overshoot.** A W/L = 1/1 start-up pull-down drove the outputs to 1.75 uA at tt and 2.96 uA at ff on release. At W/L = 0.42/4 the peaks are 0.92 uA and 1.55 uA, for about 0.3 us more start time.
- **Without its start-up branch the core stays off.** After a held zero state it never starts at any corner, and from a 10 us ramp it never starts at ss_1v62_0C (it starts from coupling after 35 to 60 us elsewhere). The planted fault `startup_gate_on_vss` keeps this case.
- **Output noise that rose with temperature through the reference.** Every OTA copies the reference's current into its tail and second stage, and the copied noise reaches OUT most strongly above f0. The first circuit read 78.0 uV at tt_1v62_85C, 45.9 uV of it from the reference, and 87.5 uV at ff_1v80_85C with res and cap low, against 53 to 60 uV at 0 and 27 C (design review, T2). The sinks now have 400 kOhm under their sources, which brings their own noise near 4kT/Rs, and they take their gate from a degenerated replica through 1 MOhm and 6.6 pF. The noise bench now gives the figures below (schematic).

  | Corner | Output noise | From the reference |
  |---|---|---|
  | tt_1v80_27C | 54.9 uV | 4.9 uV |
  | ss_1v62_85C | 61.7 uV | 5.7 uV |
  | ff_1v98_0C | 50.3 uV | 4.3 uV |
  | ss_1v62_0C | 53.3 uV | 5.0 uV |
  | ff_1v62_85C | 58.7 uV | 8.2 uV |
  | tt_1v62_85C | 60.5 uV | 5.8 uV |
  | ff_1v80_85C, res and cap low | 58.1 uV | 5.6 uV |

- **Supply ripple carried into every OTA by the reference.** The core's current moved 8.6%/V, and VDD reached OUT at -46.1 dB at 20 kHz and -37.4 dB at 400 kHz at tt, against -71.5 and -55.9 dB with ideal sinks (design review, T4). The core got an NMOS cascode, and the sinks the replica and its gate filter. The cascode was first drawn 8 by 10 um. Its drain is PG, which follows VDD, and the channel charge of that large gate coupled PG into N2 and NC in step with frequency. The reference alone still put VDD on OUT at -57.0 dB at 20 kHz at ff_1v62_85C and -65.7 dB at both slow corners. The cascode is now 4 by 2 um, and the reference alone gives -68.5 dB at ff_1v62_85C and -74.5 to -79.9 dB at the other corners. These shares come from the psrr deck with the reference, the OTAs, the bank and each trim group on a supply of its own (schematic). The psrr bench gives the rejection below (schematic).

  | Corner | 20 kHz | 400 kHz |
  |---|---|---|
  | tt_1v80_27C | 49.3 dB | 55.2 dB |
  | ss_1v62_85C | 56.0 dB | 54.4 dB |
  | ff_1v98_0C | 44.8 dB | 57.4 dB |
  | ss_1v62_0C | 52.8 dB | 51.6 dB |
  | ff_1v62_85C | 44.7 dB | 55.6 dB |

  The 60 dB row at 20 kHz is still missed at every corner, and the reference no longer sets it. The trim pins give -48.5 to -64.6 dB for TA and -48.9 to -70.3 dB for TB, and the bank's own VDD pin gives -58.6 to -59.6 dB. At 400 kHz the OTAs' supply path leads with -46.6 to -50.1 dB.
- **Power over 60 uW fast and hot at high supply.** ff_1v98_85C with res and cap low drew 65.3 uW, with the reference at 0.70 uA instead of 0.50 uA (design review, T6). The power bench still reads 65.2 uW at ff_1v62_85C with VDD at 1.98 V (schematic), because the core's current follows T/R and the sinks copy it. Every locked corner holds, with 53.2 uW at ff_1v98_0C the highest.
- **False operating point at ss, 0 C and res low.** With res and cap low at ss_1v62_0C the psrr bench read 33.1 dB at 20 kHz and 47.1 dB at 400 kHz, and the noise bench booked 28.9 uV of the output noise to the reference, against 5 to 7.5 uV at the other crossings (crossings run, schematic reference, extracted integrator and OTA). The pfet_01v8 mirror needed 1.27 V of Vsg there, so PG sat at 0.35 V and XMNC kept 0.10 V of vds. The DC solution then failed both gmin and source stepping, and the transient fallback stopped before the gate filter had settled. NF stood 86 mV below its settled level, and the sinks ran at 0.44 uA instead of 0.59 uA. Settled by a 400 us transient operating point, the same psrr deck gives 43.9 and 47.8 dB, and with ideal 0.59 uA sinks in place of the reference it gives 44.8 and 48.8 dB. The mirror is now pfet_01v8_lvt at the same size. PG rises to 0.79 V and XMNC keeps 0.54 V of vds at that crossing (psrr operating point), and the DC solution converges without the fallback. The loop and headroom benches at that crossing moved with the settled point too. The benches give the figures below (schematic reference, extracted integrator and OTA).

  | Bench | Corner | pfet_01v8 mirror | lvt mirror |
  |---|---|---|---|
  | psrr, 20 kHz | ss_1v62_0C, res and cap low | 33.1 dB | 43.8 dB |
  | psrr, 400 kHz | ss_1v62_0C, res and cap low | 47.1 dB | 47.7 dB |
  | noise, total | ss_1v62_0C, res and cap low | 60.2 uV | 49.1 uV |
  | noise, from the reference | ss_1v62_0C, res and cap low | 28.9 uV | 4.2 uV |
  | loop, A3 phase margin | ss_1v62_0C, res and cap low | 51.4 degrees | 72.3 degrees |
  | loop, A3 least loop gain | ss_1v62_0C, res and cap low | 30.4 | 48.6 |
  | headroom, least margin | ss_1v62_0C, res and cap low | 177.1 mV | 152.0 mV |
  | psrr, 20 kHz | tt_1v80_27C | 49.2 dB | 48.9 dB |
  | psrr, 400 kHz | tt_1v80_27C | 49.2 dB | 49.3 dB |
  | psrr, 20 kHz | ss_1v62_0C | 53.1 dB | 52.8 dB |
  | psrr, 400 kHz | ss_1v62_0C | 47.1 dB | 47.1 dB |
  | psrr, 20 kHz | ss_1v62_85C | 55.6 dB | 55.1 dB |
  | psrr, 400 kHz | ss_1v62_85C | 48.9 dB | 48.9 dB |
  | psrr, 20 kHz | ff_1v62_85C | 44.1 dB | 43.8 dB |
  | psrr, 400 kHz | ff_1v62_85C | 49.7 dB | 49.6 dB |
  | noise, total | ss_1v62_85C | 62.3 uV | 62.3 uV |
  | noise, total | ff_1v62_85C | 59.5 uV | 59.5 uV |
  | power | tt_1v80_27C | 42.5 uW | 42.9 uW |
  | power | ff_1v98_0C | 53.2 uW | 54.0 uW |
  | power | ff_1v98_85C, res and cap low | 65.2 uW | 66.3 uW |

  Note that the lvt mirror costs up to 0.6 dB at 20 kHz and 1.0 to 1.7% of power. XMP2's vds is now its Vsg of about 0.6 V, well below XMP1's, so XMP1's channel-length modulation lifts the core current as VDD rises. With the extracted integrator, psrr at 400 kHz misses 50 dB at tt_1v80_27C, ss_1v62_0C, ss_1v62_85C and ff_1v62_85C with either mirror.
- **Power at ff_1v98_85C with res and cap low.** The crossing and ss_1v62_85C both run at 85 C, so a current that follows T/R cannot separate them. XR1 to XR6 lengthened by 11% bring the power there to 57.0 uW (power bench) but raise the noise at ss_1v62_85C to 63.9 uV (noise bench), both with the lvt mirror, so the resistors were kept at first. The noise budget leaves 70 uV at ss_1v62_85C, so XR1 to XR6 are now 15% longer. The crossing draws 54.3 uW (power bench at ff_1v98_85C with res and cap low) and ss_1v62_85C gives 64.3 uV (noise bench), with A1, A2 and A3's OTA extracted.

- **Wake-up of 265 us with 8 units on each bias line.** This and the next two entries are the attempts on psrr_400k at the crossing sf_1v62_0C (see the OTA's section). With EN low the pull-ups hold each IB line at VDD, and its bypass with it. The `signoff run signoff/tobiq.toml` on commit 6dbe074, with 8 units, read a wake-up of 215 to 265 us, 265 us at ss_1v62_0C, against 250 us; with 4 units that corner reads 235 us and with 6 units 265 us (wake bench, extracted). At ss_1v62_0C with 6 units the core was up 15 us after EN rose and NF by 25 us, but A1's IB took from 22 to 75 us to fall from 1.62 V to its 0.50 V on the sink's current alone.

- **Kicks that biased the filter without the reference.** An nfet from each IB line to VSS, gated by SU, pulled the lines down while the core started. With 8 units it gave a wake-up of 135 to 210 us (`signoff run` on commit 51e7dcc), but the planted fault `startup_gate_on_vss` was no longer caught. With the start-up injector dead, SU stayed high for good, the kicks drew current through the IB diodes and the OTAs' loads, and the supply settled at 0.38 to 1.06 mA within 17 us, so the startup row passed.

- **A kick on a foot, and a start-up that found no DC point.** Each kick then stood on a foot gated by NG, which stays low while the core is off. SU falls as soon as NG rises, so with a foot of W = 0.42 um the window was too short and ss_1v62_0C read 265 us; a foot of W/L = 2 with XMS2's gate moved from NG to NF, so that SU stays high until the sinks run, gave 220 us and caught the fault again (`signoff run` on commit d00d64e). But one headroom mismatch sample at ss_1v62_0C found no DC point, and with SU and the IB lines started near their running levels another sample failed instead (headroom bench, ten samples). With XMS2 back on NG the same deck converged, and then the kick no longer sped the wake-up (265 us). The reference and the integrator are back as they were on commit 0d2d847: 4 units and no kicks.

## OTA (tobiq_ota)

- **GBW of 1.6 MHz with 1 pF of Cc.** The undegenerated mirror pole near 0.7 MHz halves the first stage's transconductance near crossover. Cc was sized against gm1/2 (0.34 pF).
- **Phase margin of 36 to 53 degrees with the nulling resistor near 1/gm5.** A small Cc against about 2.5 pF on OUT needs Rz of about (1 + CL/Cc)/gm5, so Rz is about 80 kOhm.
- **Input noise of 71.8 nV/sqrt(Hz).** The kit's nfet_01v8 channel noise is 1.67 to 1.82 times the shot noise of its current (mirror_noise deck at 1 MHz, one 20/5 unit of XM3 at its operating current, tt 27 C, ss 85 C, ff 0 C and ss 0 C, schematic), and the plain mirror alone gave 63 nV/sqrt(Hz) whatever its W/L. About 0.3 V of res_high_po degeneration under the mirror brings the OTA to 38 nV/sqrt(Hz) at tt and 43.5 at ss_1v62_85C.
- **Systematic offset of -2 to -3 mV after degeneration.** The pair's drains sit about 0.4 V apart and the lvt pair has a low output resistance. The degeneration resistor on the output side is 4% shorter.
- **A near 0 dB plateau above 10 MHz with Rz of 91 kOhm.** Unloaded, ss_1v62_0C crossed unity again at 14.9 MHz. Rz was cut to about 80 kOhm and Cc retuned. Note that every OTA needs 1 to 2 pF on OUT, which the bank plate, C3 and the post-filter give in the filter.
- **Input pair out of saturation at ff_1v62_85C.** The headroom bench at ff_1v62_85C (schematic) read -45.1 mV of vds - vdsat on XM1A to XM1D in all three OTAs, and the loop bench there gave A3 a least loop gain of 7.87. Fast and hot at 1.62 V the lvt pair's |Vgs| falls to 0.25 V, so TAIL sits at 1.06 V, while the bias current lifts the drop across XR3 to 0.36 V and the 10/20 mirror in moderate inversion needs 0.66 V on top, which puts MIRROR at 1.02 V. The mirror is now four 20/5 units a side (W/L 16 with the same 400 um^2 of gate) in weak inversion, which brings MIRROR down to 0.87 V there. XR4 was retuned to 2.8% short of XR3 for zero offset at tt. With the held bank plates and the filtered reference in place, the headroom bench reads a least margin of 116.8 mV at ff_1v62_85C and 187.6 mV at ss_1v62_0C, and its ten mismatch samples stay above 108.2 mV and 185.2 mV there. The loop bench gives A3 a least loop gain of 26.5 at ss_1v62_0C and 45.5 at ff_1v62_85C, and the least phase margin is A2's 67.2 degrees at ff_1v62_85C. After trim the ac bench reads 19.89 kHz, Q of 1.97 and +0.01 dB at ff_1v62_85C, and 19.77 kHz, Q of 2.00 and -0.26 dB at ss_1v62_0C (all schematic).
- **Guard rings abutted row to row.** The generator stops a ring's metal1 strip 25 nm short of its cell edge, so rows whose rings were made to coincide left metal1 0.05 um apart and contacts closer than 0.19 um in Magic's DRC. Rows in every block of the drawn OTA stand 0.5 um apart, which keeps the n-wells of one block merged.
- **Headroom of -48.1 mV on the drawn OTA's dummies.** With the extracted OTA in the filter the headroom bench read -48.1 mV at ff_1v62_85C and -36.7 mV at ss_1v62_0C. Every such device is a dummy at the end of a mirror row, with drain, source and gate on one rail, so its vds is zero. The worst working device reads 104.5 mV at ff_1v62_85C (the input pair) and 186.8 mV at ss_1v62_0C (extracted). The bench must skip devices whose drain and source share a net before the OTA's layout key goes into the filter's configuration.

- **Bias line lagging VDD at 400 kHz.** The drawn OTA gave psrr_400k of 49.3 dB at tt_1v80_27C and 47.1 dB at ss_1v62_0C against 58.8 dB for its schematic (psrr bench). IB is the gate line of the bias diode and the ten output loads, and it must follow VDD. Its diode's 1/gm is near 80 kOhm, and the extracted integrator, shields included, still holds 11.9 fF of wiring capacitance from IB to OUT, 7.7 fF to TAIL and 19.0 fF to VSS, so IB lags VDD at 400 kHz and the loads carry the ripple into OUT. Metal1 shields between the gates and the OUT and TAIL buses, and 2 units of 1.6 pF MIM from IB to VDD in the integrator, gave 50.9 dB at tt_1v80_27C and 49.8 dB at ss_1v62_0C. A further 3.2 pF on one line at a time split the path at ss_1v62_0C: 51.9 dB on A1's line, 49.6 dB on A3's, 51.7 dB on all three. The integrator now holds 4 units, and psrr_400k reads 53.5 dB at tt_1v80_27C and 52.0 dB at ss_1v62_0C (psrr bench, A1, A2 and A3's OTA extracted, reference 15% longer resistors).

- **Bias line still short of 50 dB at the crossing sf_1v62_0C.** With 4 units on IB the crossings run on commit 0529dc4 read psrr_400k of 49.08 dB at sf_1v62_0C against 50 dB, while the five corners read 52.0 dB or more. A psrr deck at that crossing with a supply of its own for each block (A1, A2 and A3's OTA extracted) gave -48.9 dB at 400 kHz from A1's VDD, and -62.5 dB or less from the reference, A2, A3, TA, TB and EN each. Within A1, the OTA's loads, tail, bias diode, the bypass and IB's wiring together gave -47.5 dB, the bank -61.8 dB, and the wiring from VDD to OUT, TAIL, VG and VMID -67.1 dB or less. An ideal 1 uF from A1's IB to VDD gave 53.8 dB, and 1.6, 3.2, 4.8 and 6.4 pF more gave 49.8, 50.3, 50.8 and 51.1 dB. Drawn as two rows of four units inside the integrator's outline, 8 units gave 50.97 dB at the crossing and 6 units 50.25 dB (psrr bench at sf_1v62_0C, extracted), but both slowed the wake-up past its 250 us, and the kicks tried against that are in the reference's section. The integrator keeps 4 units, and the crossing stands in signoff/pending.

## Trim bank (tobiq_capbank)

- **Virtual grounds at -0.56 V and a dead filter.** The isolated p-well's junction diodes were given their area in um^2, but the kit's diode models take m^2, so a 72 um^2 junction became 72 m^2 and the operating point failed (the first whole-filter AC run read Q = 0.36 and -19.8 dB). The areas and perimeters are now in m^2 and m.

- **Off plates that floated and drifted.** An off plate was held only by its switch's leakage. It followed FB, its drain junction to the p-well on VG conducted on the negative peaks, and its mean level crept up for milliseconds. THD at ss_1v62_85C read -63.1 dB from 1.0 ms and -74.3 dB from 8 ms (thd bench, schematic, step 3). At three times full scale an off plate swung from 0.38 to 2.21 V at tt_1v80_27C, which forward-biased a junction by 516 mV and put 2.2 V across a switch (overload bench, schematic, step 13). Each off plate is now held at VMID, where an on plate sits, by an lvt pfet on its code bit. The switches' p-well (WELL) and deep n-well (NW) sit on two local levels, about 0.45 V above VSS and 0.4 V below VDD, that clear every switch terminal and stay within 1.8 V of both code levels at a 1.98 V supply. THD at ss_1v62_85C was then -77.6 dB from both 1.0 and 1.6 ms, and the least margin at three times full scale was 342 mV at tt_1v80_27C and 122 mV at ss_1v62_0C (schematic). With A1 and A2 drawn and extracted the same runs read -80.7 dB, 336.8 mV and 107.9 mV, the last at a bit-3 switch's junction to WELL.
- **Phase margin of 51.5 degrees with the off plates held hard.** With the hold pfets straight on VMID, every off unit loaded the OTA output near its unity-gain frequency, and pm_a2 fell to 51.5 degrees (loop bench, tt_1v80_27C, schematic). The off plates now return to VMID through 100 kOhm, which looks resistive there. pm_a2 is 76.4 degrees at tt_1v80_27C and 75.4 degrees at ss_1v62_85C. Note that the off plates' current at 20 kHz still flows in VMID's source, so peak gain at ss_1v62_85C is -0.33 dB against -0.11 dB with floating plates (ac bench, schematic, VMID through 10 kOhm).

- **Trim pins that carry supply ripple into the virtual grounds.** With the trim pins tied high on VDD, psrr_20k reads 49.2 dB at tt_1v80_27C and 55.6 dB at ss_1v62_85C, against the specification's 60 dB (psrr bench, A1 and A2 extracted). Scratch copies of the bench's deck split the path, as the table shows (extracted, rejection at 20 kHz).

  | Case | tt_1v80_27C | ss_1v62_85C |
  |---|---|---|
  | Trim pins on VDD, as the bench runs | 49.2 dB | 55.6 dB |
  | Trim pins on a quiet supply | 61.1 dB | 58.9 dB |
  | Trim pins alone rippled | 51.7 dB | 65.4 dB |
  | Trim pins alone, ideal filter on the switch gates | 70.2 dB | 78.3 dB |
  | Trim pins quiet, ideal filter on the hold bodies (NW) | 62.6 dB | 59.5 dB |

  Most of the trim pins' share comes through the gates of the on switches, whose channels sit on VG, and the rest mostly through the drawn wiring. The paths add in phase, so the trim pins limit psrr_20k at tt_1v80_27C, where more switches are on, while at ss_1v62_85C the IP misses 60 dB even with the trim pins quiet. The drawn bank itself costs about 1.2 dB at tt_1v80_27C. With the integrator built from the extracted OTA and the bank's schematic the deck reads 50.4 dB there, and with both extracted, but no wiring between them, 49.2 dB, the same as the flat extraction. This failure is still open.

- **Inverted code on pfet switches, and smaller switches.** This attempt and the next ran on the schematic before the reference's start-up stack went back on VSS, when psrr_20k read 49.2 dB at tt_1v80_27C and 54.3 dB at ss_1v62_85C. Driving lvt pfet switches from an inverter on each code bit puts an on switch's gate on VSS, but an off switch then carries VDD on its gate and couples it through its overlap capacitance. psrr_20k read 50.5 dB at tt_1v80_27C and 50.3 dB at ss_1v62_85C (psrr bench, schematic), so the change was dropped. Smaller lvt nfet switches (0.42/0.15) cut the trim pins' share only to 64.6 dB at tt_1v80_27C, which leaves 57.3 dB in all (scratch copy of the psrr deck, schematic).

- **A replica gate level, quiet but too low when fast and hot.** On the same schematic, a scratch copy of the bank drove lvt nfet switches from a level GN, one diode of a replica lvt nfet above VMID, fed with 50 nA from the OTA bias line. With two inverters on each code bit, whose outputs rest on the wells of their own devices, psrr_20k rose to 62.9 dB at tt_1v80_27C and 59.2 dB at ss_1v62_85C, but the overload bench read -19.2 mV at ss_1v62_0C, where the off gate lines dip below WELL as VG swings (psrr and overload benches, schematic). A second copy drives each gate from GN and WELL through a pfet on VDD's well and an nfet on the substrate, and pulls the driver's input to VMID by an nfet on the code bit against a weak lvt pfet from GN, so every junction stays reverse-biased. It reads psrr_20k of 62.7 dB at tt_1v80_27C and 60.1 dB at ss_1v62_85C, and overload margins of 323.4 mV at tt_1v80_27C, 121.5 mV at ss_1v62_0C, 213.8 mV at ff_1v98_0C and 231.4 mV at ss_1v62_85C. At ff_1v62_85C, however, GN sits only 0.31 V above VMID, the on switches barely conduct, an on plate follows FB up to 1.65 V, and the margin is -314.6 mV (same benches, schematic). Four replica devices in series leave GN where it was. The trim pins, at VDD, sit 0.81 V above VMID there and leave 221.7 mV (overload bench, ff_1v62_85C, schematic). A quiet level must come close to that when fast and hot and still stay under VDD less its source's headroom when slow and cold, which a replica alone does not give. Neither copy was taken into the bank.

- **Gate drivers on a filtered supply, quiet but with no room left at overload.** A scratch copy of the bank drives each switch gate from a latch whose high level VQ is VDD through two RC sections (res_xhigh_po and dummy-ring MIM units), with an inverter and a buffer between a level LOW above WELL and a level HIGH below NW, so that no device sees more than 1.8 V at a 1.98 V supply. On the schematic psrr_20k read 64.4 dB at tt_1v80_27C and 62.0 dB at ff_1v62_85C (psrr bench, trim pins rippled), and VQ came within 30 mV of VDD 360 us after the supply ramp at ss_1v62_0C. Drawn and extracted, the same bench read 60.7 dB at tt_1v80_27C, and 62.4 dB with the capacitance of the well and driver nets to every other net removed, the largest being 72 fF from NW to WELL. The overload margin fell to 2.4 mV at tt_1v80_27C against 336.7 mV for the landed bank (overload bench, extracted). On the schematic the margins at ss_1v62_0C, ff_1v62_85C and ff_1v98_0C were already only 7.5, 5.0 and 7.1 mV, which leaves nothing for the drawn strays. The xhigh_po model also let the DC search settle on false points at several trim steps, and at ff_1v62_85C step 23 no start values helped, so the other corners gave no figure. The copy was not taken into the bank, and psrr_20k stays open.

- **Wells that left their range with EN low.** With EN low the pull-ups hold IB at VDD, so XW1 gave the wells no current. Even with the buffers parking every switch and hold gate at VMID, NW rose to 1.922 V and WELL fell to 0.197 V 1 ms after EN fell at ff_1v98_0C, and XW3, an nfet from NW to VSS, saw 1.922 V from drain to source and body, 122.3 mV past the 1.8 V that the overload row allows (overload bench with EN low as a second state, schematic). A trickle from VDD into WELL through a pfet whose gate the buffer cell takes from VDD to VMID with EN low keeps both wells biased through XW2, XW3 and XW4. One 0.5/12 um pfet held WELL at 0.401 V and NW at 1.691 V, but drew 16.2 nA at tt_1v80_27C with EN low, against the 10 nA of pd_current_tt (powerdown bench, schematic). Two 0.42/20 um pfets in series, the longest L that the model takes, draw 7.14 nA there and hold WELL at 0.374 V and NW at 1.729 V, a margin of 65.7 mV (same benches, schematic).
- **A trickle node at zero bias.** With both trickle pfets gated by WP, the node between them rested at VDD with EN high, and the overload bench read a junction margin of -0.4 mV on it at ff_1v98_0C (schematic). XW5B's gate now sits on VMID, so it only conducts once XW5A pulls its source up. The node rests at 1.61 V with EN high and the margin there is 368 mV (same bench and corner, schematic). With EN low the least margin of the bank is now 32.3 mV, on XW5A's drain junction, which sits that far below VDD while XW5A passes the trickle, and WELL and NW read 0.374 and 1.729 V 1 ms after EN fell (`signoff sim signoff/tobiq.toml overload --schematic` at ff_1v98_0C on commit 166ab61).
- **A hold resistor without dummies.** The first drawn bank placed the two segments of the 100 kOhm hold resistor with nothing beside them, so the two segments did not see the same surroundings. A dummy segment of the same size now sits on each side, with both ends on VSS.

## Trim buffers (tobiq_trimbuf)

- **Leakage into VMID with EN low.** The first buffers had 0.15 um enable devices in their tri-state output stages. With EN low and the gate lines parked at VMID, the off enable device of each bit leaked from VDD or to VSS through its driver, and the supply current with EN low rose from 0.82 nA to 24.5 nA at ff_1v62_85C (powerdown bench, schematic). The enable devices are now 0.42/1 um, like the reference's enable inverter, and the same bench reads 0.87 nA there.
- **A via1 of 51 units.** The well trickle gate's slice, placed 4 um above bit 3 at y = 16.95 um, drew its via1 squares 0.255 um tall, because both edges of a 0.26 um square centred on 16.7975 um round to the same side on Magic's 5 nm grid. Magic's DRC found one error in tobiq_trimbuf and one in tobiq_integrator. The slice now sits at y = 17.0 um.

## Filter (tobiq)

- **Q of 2.15 and +0.34 dB at tt with Rq = 2R and R1 = 0.96 Rq.** The post-filter's tilt and the OTAs' finite bandwidth raise Q by about 7%. Rq is 0.945 of 2R (XRQ, 2103.3 um of the 0.69 um strip) and R1 is 0.983 of Rq (XR1, 2068.8 um), which gave Q of 2.00 and 0.00 dB at tt_1v80_27C after trim before the off bank plates were held (ac bench, schematic).

- **A 67 mV jump at OUT when a trim code changed while running.** With floating off plates, TA 7 to 8 at full scale moved OUT by 67 mV (the Tobiq design review, T7). With the off plates held at VMID the trimstep bench reads 26.3 mV and 57.4 us to come within 1% of full scale at tt_1v80_27C, and 31.8 mV and 81.6 us at ss_1v62_85C (schematic, before the integrator was drawn).

- **Phase margin of 51.4 degrees for A3 at ss, 1.62 V and 0 C with res and cap low.** The loop bench at ss_1v62_0C_rc_low gave pm_a3 of 51.4 degrees at 1.28 MHz, while every other crossing and locked corner gave 68.4 to 73.1 degrees (loop bench, extracted). At this crossing alone ngspice found no operating point by iteration, gmin stepping or source stepping, and fell back to its transient operating point, which stops after 10 us. The filter has not settled by then, so every deck of that run, the trim sweeps included, was linearized with INV at 1.19 V, BP at 0.48 V and LP at 0.34 V against 0.81 V on VMID. A3's XM5 then ran at 1.77 uA and 42.7 uS instead of 5.90 uA and 128 uS. With 1/gm5 tripled, Rz - 1/gm5 shrank and the zero moved up, while the output pole fell with gm5, so A3's phase stayed near -128 degrees from 0.6 MHz to its crossing. The loop bench's own decks rerun with every filter node set to VMID as a nodeset settle at VMID and give pm_a3 of 72.4 degrees at 1.89 MHz, pm_a2 of 62.7 and pm_a1 of 70.3 degrees there (extracted). A transient operating point of 2 ms gives the same. The design is unchanged. The fixture of every command bench now sets BP, LP and INV to VDD/2 as a nodeset, and a run that falls back to the transient operating point fails. The loop bench at that crossing then reads pm_a3 of 72.36 degrees, and the same unsettled point had also given 33.1 dB of supply rejection at 20 kHz and 28.9 uV of bias noise there, which now read 43.9 dB and 4.35 uV (psrr and noise benches, extracted).

## Integrator layout (tobiq_integrator)

- **VMID shorted to VSS.** The first wire to the bank's VMID landed on the end of a hold resistor's dummy, which the bank ties to VSS, and `signoff extract` reported the ports VMID and VSS shorted through the substrate's net. The wire now lands on the hold resistor's own end, beside it.
- **Trim bits in reverse order.** The integrator's T0 to T3 labels sat on the bank's T3 to T0 lines, so LVS matched the one-unit plate against the eight-unit plate. The labels now follow the bank's rows, T0 lowest.

## Testbenches

- **Noise shares that did not add up.** ngspice names resistor and diode noise `onoise_r.` and `onoise_d.` but transistor noise `onoise.m.`, so the first noise bench booked no resistor. The bench now fails when the groups do not add up to the total within 2%.
- **A noise band that missed its edge.** A decade sweep from 100 Hz never lands on 200 kHz. The sweep runs to 250 kHz and the integral stops at 200 kHz.
- **Sampled THD of -35 dB at ss_1v62_0C.** The first ADC model in the `sampled` bench used a standard-threshold transmission gate of 2 and 4 um, whose on-resistance at mid-supply, 1.62 V and 0 C is large and signal dependent, so the samples did not settle. This was the bench's ADC, not the IP. The model now uses a low-threshold gate of 10 and 20 um (-62.4 dB at ss_1v62_0C), and the README states what the ADC's switch must do.
- **No bank device found on the schematic.** Once tobiq_integrator was listed for its layout, signoff's schematic netlist (`signoff sim --schematic`) held the integrator with its XBANK instance, and the overload bench, which took any integrator in the netlist for the flat extracted one, found no device and stopped. The bench now reads the bank hierarchically wherever the integrator instantiates tobiq_capbank, and reads 351.09 mV on the schematic and 336.68 mV extracted at tt_1v80_27C (overload bench).

- **Headroom of -51.5 mV on the output holds.** Once the OTAs had their power-down switches, the headroom bench read -51.5 mV at tt_1v80_27C on the nfet hold switch and -44.4 mV on the pfet one, which are off with EN high and carry no current. The bench now leaves out every device whose gate is on EN or ENB.

- **No DC point for some mismatch samples at ss_1v62_0C.** With the power-down switches on the reference's gate lines, 5 of the 20 headroom_mismatch runs fell back to ngspice's transient operating point at ss_1v62_0C, which the benches refuse (`signoff run signoff/tobiq.toml`, extracted). With ENB from an ideal source, or without the switches, the same decks converged. The fixture of every command bench now starts NG and PG near their running levels and allows 1000 Newton steps (itl1 and itl2), and every sample converges (headroom bench, ss_1v62_0C).

## Model (model/)

- **Model diverged at once.** The first integrator charged its bank with the wrong sign (the voltage across it was taken from OUT to VG), so the outer loop turned positive and the states ran to 1e91 V. The bank's voltage is now taken from VG to OUT, and the test `model-ideal-biquad` checks f0, Q and gain of a model with fast OTAs against 1/(2 pi R C), Rq/R and Rq/R1.
- **No noise plot named noise1.** In the model bench's block deck ngspice named the noise spectrum noise2, after two AC plots, so the OTA's input noise was never written. The noise analysis now runs first in that deck.
- **A model run of 65 s.** At a 10 ns step with a normal draw for every noise source, the model bench's Icarus runs took 64.6 s at tt_1v80_27C. A 25 ns step, a uniform draw of unit variance and a noise record of 4 ms bring them to 8.8 s (model bench, tt_1v80_27C).
- **Trim records stopped at the ends of the range.** The model's response was taken from 10 to 40 kHz, which holds the half-power points only near the trimmed f0, so the sweep of every trim step failed at n = 0. The response now runs from 5 to 80 kHz, and a step that fails is written into the record.
- **Model THD of -58 dB at 200 mV rms.** A tanh output limit bends from the first millivolt, so at tt_1v80_27C the model gave -58.1 dB at 200 mV rms against -86.1 dB on the transistors. The limit is now linear within 0.01% up to 30% of the way to a rail, and the model gives -88.1 dB there (model fitted by `make model-check` at tt_1v80_27C, THD record).
- **THD records outside their run.** The first THD record asked for 10 periods from 0.5 ms of a record that ends 0.5 us short of 1 ms, so every amplitude failed and was written as a failure. The window now starts at 0.45 ms.
