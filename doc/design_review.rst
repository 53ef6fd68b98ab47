Tobiq design review
===================

The plan was reviewed before any circuit was designed, by hand analysis
against the specification and its locked limits. A second set of cases was
found later by reading the plan and the specification. Each finding is kept
below with its failing case, its severity, the fix or the reason for none,
and the bench, row or test that now covers it. Rows named here are rows of
``signoff/tobiq.toml``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 input pair needs 1.09 V of abs(Vgs) at ss, 0 C and 1 uA,
       against 0.81 V of VDD - VMID, so the tail collapses.
     - serious
     - Input pair of pfet_01v8_lvt in tobiq_ota.
     - Row ``headroom`` (bench ``headroom``, every OTA device in the
       filter, at least 50 mV at every corner); rows ``f0``, ``q`` and
       ``pm_*`` at ss_1v62_0C.
   * - R2
     - A3's inverting node sees R3 in parallel with R3 against the pair's
       gate capacitance, a pole inside the loop bandwidth, so pm_a3 falls
       to 21 to 42 degrees.
     - serious
     - Equal MIM C3 (1.5 pF) across both R3 in tobiq_inverter, R3 = R/2.
       A2 drives C3, so its margin is measured with it.
     - Rows ``pm_a2`` and ``pm_a3`` (bench ``loop``); row ``q`` at the
       slow and fast corners.
   * - R3
     - A loop-gain probe without an OUT and FB split in the inverter could
       only open the outer loop, which crosses unity near f0.
     - serious
     - tobiq_integrator and tobiq_inverter keep OUT and FB apart, and the
       top cell hangs every load on FB. The loop bench writes its own top
       with the probe in one junction at a time, and the phase margin
       measurement fails on more than one unity crossing.
     - Bench ``loop`` (prints the crossing and the least loop gain from
       100 Hz to 100 kHz); test ``phase-margin-two-crossings``.
   * - R4
     - A resistive VMID divider in the power bench would add 16.2 uW to
       the IP's power.
     - serious
     - VMID comes from a VDD/2 source through 10k, and power is the
       current of a 0 V source in series with the IP's VDD pin alone.
     - Row ``power`` (bench ``power``); test ``power-resistor``, whose
       bench resistor is not counted.
   * - R5
     - A THD share of 40 dB loop gain at 20 kHz needs about 9 MHz of GBW,
       beyond the power budget.
     - serious as written
     - Share restated as 26 dB of loop gain at 20 kHz with GBW of 2 to
       4 MHz.
     - Row ``thd`` at every corner.
   * - R6
     - The resistor noise factor K is about 10 at BP, not 5, and the VMID
       source was not budgeted.
     - minor
     - R3 = R/2. The noise bench prints K at OUT and the share of every
       group of devices, the VMID source among them.
     - Row ``noise`` (bench ``noise``). ``make budget`` is not built yet
       and is listed in signoff/pending.
   * - R7
     - One trim at 27 C cannot hold f0 within 2% from 0 to 85 C.
     - minor, stretch row
     - None. The row prints unmet with its figure.
     - Row ``f0_tempco`` (bench ``tempco``).
   * - R8
     - A neighbour check at step 0 or 30 would wrap the 4-bit codes.
     - minor
     - The search clamps at steps 0 and 30.
     - Tests ``trim-low-end``, ``trim-high-end`` and
       ``trim-next-to-ends``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ADC samples OUT with a 5 pF capacitor. If it is reset to VMID
       before each sample at 400 kS/s, it draws charge like a 500 kOhm
       resistor to VMID, and with Rpf of 150 kOhm the sampled gain falls
       by 2.0 to 2.8 dB.
     - serious
     - The ADC interface is stated in the README: 400 kS/s, tracking for
       half of each period, and no reset of the sampling capacitor between
       samples. Rpf and Cpf stay at 150 kOhm and 10 pF, which cost 0.01 to
       0.12 dB in that case. A reset within 0.2 dB would need Rpf of
       30 kOhm or less, which gives up the post-filter's noise cut and asks
       A1 for more current than its output stage has, so an ADC that resets
       needs its own buffer.
     - Rows ``sampled_gain`` and ``sampled_thd`` (bench ``sampled``, a
       transmission gate and 5 pF switched at 400 kS/s), at every corner.
   * - S2
     - A start-up shown only from a 10 us ramp may rely on coupling, and a
       supply that rises in 10 ms would leave the reference off.
     - serious
     - The start-up branch of tobiq_bias acts at DC: its pull-up stack is
       gated by the NMOS gate line, so it conducts for as long as the core
       is off, whatever the ramp.
     - Rows ``startup_slow`` (10 ms ramp, timed from VDD reaching
       1.62 V) and ``startup_hold`` (released from a held zero-current
       state), at every corner.
   * - S3
     - A model with its own trim search can hide an f0 error of almost 3%.
     - serious
     - Not built yet. The model must run at the TA and TB that the
       transistors' search chose.
     - Listed in signoff/pending under ``model``.
   * - S4
     - No run measures f0 with A1 extracted, so the binding f0 row would be
       reported met without the drawn bank's strays.
     - serious
     - tobiq_integrator (OTA and bank) is drawn, and ``signoff/tobiq.toml``
       gives tobiq_ota, tobiq_capbank and tobiq_integrator their layout
       keys, so every bench of the filter runs A1 and A2 as the extracted
       integrator and A3 with the extracted OTA, the trim search included.
       ``signoff/tobiq_a1.toml`` runs DRC, LVS and extraction on the three
       drawn cells and holds A1's loop alone.
     - Rows ``f0``, ``q`` and ``gain_f0`` (bench ``ac``) in
       ``signoff/tobiq.toml`` at every corner, extracted; row
       ``pm_a1_drawn`` (bench ``a1``) in ``signoff/tobiq_a1.toml``.

Review of the first whole circuit
---------------------------------

The first whole circuit on schematic transistors was run at the crossings
of the specification's ranges and at limits and mode changes. The failing
cases are those of the Tobiq design review, "Review of the first whole
circuit", on the schematic. Rows named here are rows of
``signoff/tobiq.toml`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ff_1v62_85C with res and cap low the pair device on the mirror
       side sat at -45 mV of vds - vdsat in all three OTAs, and A3's least
       loop gain fell to 7.9.
     - serious
     - The first-stage mirror runs in weak inversion (four 20/5 units a
       side), which lowers MIRROR, and ff_1v62_85C is the fifth locked
       corner.
     - Rows ``headroom`` and ``loop_gain_a1`` to ``loop_gain_a3`` at every
       corner; row ``headroom_mismatch`` (10 samples at ff_1v62_85C and
       ss_1v62_0C); ``make crossings``.
   * - T2
     - Output noise climbed with temperature through the reference, to
       78.0 uV at tt_1v62_85C with 45.9 uV from the bias.
     - serious
     - The OTA sinks copy a degenerated replica through an RC gate filter,
       so the reference's noise reaches the tails only below about 15 kHz.
     - Rows ``noise`` and ``noise_corners``; the noise bench prints the
       bias share (``noise_bias_uvrms``); ``make crossings``.
   * - T3
     - ss_1v62_0C with res and cap low left one trim step (n = 29).
     - minor
     - None on the circuit. The drawn bank's strays lower the step.
     - Row ``trim_code`` (1 to 29) at every corner; ``make crossings``.
   * - T4
     - VDD reached OUT at -46.1 dB at 20 kHz and -37.4 dB at 400 kHz, set
       by the reference, and the trim pins added a second path.
     - serious
     - The reference's core is cascoded and its sinks filtered, which
       takes its own share below 68 dB at 20 kHz. The on trim switches
       still couple the trim pins' VDD into the virtual grounds, and the
       drawn OTA sets the rejection at 400 kHz.
     - Rows ``psrr_20k`` and ``psrr_400k`` (bench ``psrr``, trim pins on
       the same VDD) at every corner. Both are unmet and listed in
       signoff/pending with their figures.
   * - T5
     - The off bank plates floated, their switch junctions conducted on the
       negative peaks, and THD drifted for milliseconds.
     - serious
     - Each off plate is held at VMID through its own lvt pfet and 100k,
       and the switches' p-well and deep n-well sit on local levels that
       clear every terminal. The thd and sampled benches compare two
       windows and fail where they differ by more than 1 dB.
     - Rows ``thd``, ``sampled_thd`` and ``overload_swing`` (bench
       ``overload``, three times full scale) at every corner; row
       ``thd_mismatch`` (10 samples at ss_1v62_85C).
   * - T6
     - Power reached 65.3 uW at ff_1v98_85C with res and cap low.
     - minor
     - None yet. The reference's current follows T/R, so it runs near
       0.68 uA there.
     - Row ``power_corners`` at every locked corner; ``make crossings``
       at ff_1v98_85C, where the miss is listed in signoff/pending.
   * - T7
     - A trim code changed while running made OUT jump 67 mV.
     - minor
     - The held off plates sit where an on plate sits, so a change moves
       little charge.
     - Bench ``trimstep``, which prints the jump and its settling. No row
       judges it, so it runs with ``signoff sim`` and ``signoff run``
       leaves it out.
   * - T8
     - ``make trim`` hid signoff's errors and exit status, and a mistyped
       corner emptied earlier results.
     - serious
     - The Makefile checks CORNER against the configuration before it runs
       anything, and passes signoff's output and status through.
     - Tests in ``tests/make.test``, a nokit corner among them.
   * - T9
     - The results table named its run only in a hidden comment and took a
       failing run's values.
     - minor
     - ``make results`` writes the run, commit, view and verdict in
       visible text and each row's limit, and refuses a run that did not
       end in SIGNOFF PASS or OPEN.
     - Tests in ``tests/results.test``.

Review of the signed-off filter
-------------------------------

The filter signed off with A1 and A2 extracted was tried as a new user
would and read for faults in operation, at limits and mode changes, and
against the budgets. The failing cases are those of the Tobiq design
review, "Review of the signed-off filter". Rows named here are rows of
``signoff/tobiq.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - OUT follows VMID with a gain of about 1.9 at 20 kHz, and the off
       plates' hold resistors return signal current into VMID, so the
       peak gain fell by 1.1 dB with a 47 kOhm source.
     - serious
     - The datasheet gives what VMID must meet: its source impedance,
       noise density and ripple against VDD's, with a source of at most
       20 kOhm.
     - Row ``gain_f0_vmid`` (bench ``ac``, VMID behind 20 kOhm) at every
       corner; the psrr bench prints ``psrr_vmid`` (VMID and IN following
       VDD/2, OUT - VMID) and ``vmid_rejection``.
   * - U2
     - The on trim switches' gates carry the trim pins' level into the
       virtual grounds, and a pseudo-resistor cannot give them a quiet
       level over the corners.
     - serious
     - Open. Static gate drivers on a filtered VDD gave 62.0 to 64.4 dB
       on the schematic, but drawn they left 60.7 dB and 2.4 mV of
       overload margin at tt_1v80_27C, so they were not taken in. The
       attempt is in the failure log. Since V1 the trim buffers drive
       the switch gates from VDD, so the gates carry VDD's ripple
       whatever supply the trim register is on.
     - Row ``psrr_20k`` (bench ``psrr``, trim pins and EN on the rippled
       supply) at every corner, listed unmet in signoff/pending with its
       figures; ``make crossings``.
   * - U3
     - Shorting the integrating capacitors in power-down would leave R1
       the only DC path out of the loop, so OUT would follow IN.
     - serious
     - Pin EN turns off the reference, its start-up branch and every OTA,
       and holds each OTA's output at VMID through switches that conduct
       at VMID at ss_1v62_0C.
     - Rows ``pd_current``, ``pd_current_tt``, ``pd_out`` and ``wake`` at
       every corner; the fault ``bias_line_floating``; the model test of
       EN; ``make crossings``.
   * - U4
     - The virtual grounds are MIM top plates with nothing above them, so
       a metal5 strap of the chip's grid would couple VDD into VG3.
     - serious
     - None yet: it belongs to the drawn macro and its LEF. Listed in
       signoff/pending.
     - Nothing yet.
   * - U5
     - ``make sim`` on a fresh clone reported every bench failed, because
       no layout had been drawn.
     - serious
     - ``make sim`` and ``make trim`` draw the layout first.
     - Case ``make-sim-fresh-tree`` in ``tests/make.test``.
   * - U6
     - ``make sim`` ran its benches one after another and took longer at
       one corner than the whole five-corner run.
     - minor
     - ``make sim`` runs the benches side by side, one ngspice thread
       each and no more jobs than cores, and prints each result as it
       ends.
     - The README gives its time as a ratio to the whole run, both
       measured on the same machine within the hour.
   * - U7
     - Q follows Rq/sqrt(R2 R4) and the gain Rq/R1, so matching R2 with
       R4 alone leaves Q to the gradient between arrays.
     - minor
     - None yet: it belongs to the drawn macro, with R1, Rq, R2 and R4
       in one interdigitated array. Listed in signoff/pending.
     - Nothing yet.
   * - U8
     - Commands that need a run printed a Tcl stack trace without one,
       and the README said that the model rows had no figure.
     - minor
     - One-line errors; the README's sentence went.
     - Cases ``make-*-without-run`` and ``budget-without-run`` in
       ``tests/make.test``.

Review of the power-down pin
----------------------------

The filter with EN, signed off with A1 and A2 extracted, was driven through
the power-down cases that a chip gives it and read once more at limits and
mode changes. The failing cases are those of the Tobiq design review,
"Review of the power-down pin". Rows named here are rows of
``signoff/tobiq.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The trim pins drove the switch gates directly, so a register on a
       lower supply starved the on switches. At ff_1v98_0C a pin high of
       1.62 V gave Q of 1.73 and -0.99 dB.
     - serious
     - Each trim bit passes through a static buffer on VDD inside
       tobiq_integrator (cell tobiq_trimbuf), so the gates swing VSS to
       VDD. The buffer's input pfet stays off with 0.36 V of Vsg, and
       its output stage is disabled with EN low.
     - Rows ``q_pins`` and ``gain_pins`` at ff_1v98_0C (bench ``ac``,
       trim pins high at 1.62 V from a source of their own) and
       ``pd_current_pins`` at every corner (bench ``powerdown``, a second
       filter on 1.98 V with its pins and EN at 1.62 V); the crossing
       ss_1v98_0C_rc_low in ``make crossings``. On commit 166ab61 they
       read Q of 1.940 and +0.07 dB, at most 58.9 nA, and Q of 1.937 and
       +0.08 dB at the crossing (extracted integrators).
   * - V2
     - The application circuit fed VDD/2 to the VMID buffer, which the
       datasheet's own VMID table forbids.
     - minor
     - The application circuit draws a first-order low-pass at 122 Hz
       ahead of the buffer, and the VMID section prints ``psrr_vmid``
       beside the ripple lines it must meet.
     - The datasheet, from the psrr bench of the signoff run.
   * - V3
     - With EN low the bank's wells lost their bias. NW rose towards VDD
       and WELL fell towards VSS, so an on hold pfet and the wells' own
       bias devices came to see more than 1.8 V at a 1.98 V supply.
     - minor
     - With EN low the buffers park every bank gate line at VMID, and a
       trickle from VDD, gated by the buffer cell and limited by a pfet on
       VMID, keeps WELL above 0.18 V and NW below 1.8 V at 1.98 V.
     - Row ``overload_swing`` at every corner, whose bench now checks
       three times full scale running and then for 1.1 ms with EN low,
       and prints the wells' levels 1 ms after EN falls (WELL 0.374 V
       and NW 1.727 V at ff_1v98_0C, least margin 21.2 mV at ss_1v62_0C,
       ``signoff run signoff/tobiq.toml`` on commit 166ab61, extracted
       integrators); rows ``pd_current`` and ``pd_current_tt``.
   * - V4
     - The datasheet gave no output swing, so neither its dynamic range
       nor its figure of merit could be compared.
     - minor
     - An own row on THD at 300 mV rms, and records of the output level
       at -60 dB and at 1% THD at every corner on the transistors, with
       the dynamic range and P/(2 f0 DR) beside them.
     - Row ``thd_300`` (bench ``swing``) at every corner; ``make
       records`` (bench ``swingsearch``) and the datasheet's output swing
       section.
   * - V5
     - The documents said the trim was done once and bounded VMID's
       source only to 100 kHz.
     - minor
     - Trim at the temperature of use; VMID 10 kOhm or less to 10 MHz.
     - Row ``f0_tempco``; rows ``pm_*`` with 10 kOhm.

Model
-----

The real-number model was checked against the plan's model section and the
specification's model rows by running it at every corner against the
transistors. Each case below was found in those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A model with fixed default values would agree with the transistors
       only by chance, and would not follow a slip in a block.
     - serious
     - Every model parameter defaults to zero and the model stops at time
       zero unless the bench gives it. The model bench measures R1, Rq,
       R2, R4, R3, C3, Rpf, Cpf, C0, Cu and the OTA at the corner that
       signoff gives it, through the same netlist as the transistors.
     - Row ``model_f0`` at every corner; test ``model-missing-parameter``;
       the fault ``tests/faults/r1_copied_from_r4.patch``, caught by row
       ``gain_f0``.
   * - M2
     - The model's f0 differs from the transistors' by the OTAs' finite
       bandwidth and the post-filter's tilt, each near 0.5%, against the
       1% limit.
     - serious
     - Each OTA is a one-pole fit through its gain at 10 Hz and at 20 kHz
       under about A1's load, and the post-filter drives the 5 pF load in
       the model, so both effects are modelled.
     - Row ``model_f0`` (worst 0.69% at ss_1v62_85C in ``signoff run`` on
       commit 393b5dd).
   * - M3
     - An explicit solver step too long for the OTA loops makes the model
       diverge, and a step too short makes a run take minutes.
     - minor
     - A 25 ns step keeps 2 pi GBW STEP at 1.3 for the fastest fitted OTA
       (8.4 MHz at ff_1v98_0C), under the limit of 2, and the noise record
       is 4 ms.
     - Test ``model-ideal-biquad``; the model bench prints ``run_s``.
   * - M4
     - The model's output is meaningless while the supply is below its
       range.
     - minor
     - OUT_VALID is asserted only while VDD - VSS is 1.62 V or more.
     - Test ``model-supply-flag``.
