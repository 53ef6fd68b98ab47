# Tobiq datasheet from the last signoff run and the model

foreach library {measure spectrum run} {
    source [file join [file dirname [info script]] $library.tcl]
}

lassign $argv folder fitted records target
::run::require datasheet $folder
set root [file dirname [file dirname [file normalize [info script]]]]
set corners $::run::corners

# Minimum, typical and maximum of a row, formatted.
proc spread {name pattern} {
    set values [::run::row_values $::rows $name]
    set all [dict values $values]
    set typical [expr {[dict exists $values tt_1v80_27C] ? [format $pattern [dict get $values tt_1v80_27C]] : ""}]
    list [format $pattern [tcl::mathfunc::min {*}$all]] $typical [format $pattern [tcl::mathfunc::max {*}$all]]
}

set rows [::run::rows $folder]
set run "the [::run::name $folder]"

# model agreement and trim steps
set agreement {}
set steps {}
foreach corner $corners {
    set f [::run::bench_figures $fitted model $corner]
    lappend agreement [format "| %s | %d | %d | %.3f | %.3f | %.3f | %.3f | %.2f | %.1f |" $corner \
        [dict get $f trim_ta] [dict get $f trim_tb] [dict get $f f0_spice_khz] [dict get $f f0_khz] \
        [dict get $f f0_err_pct] [dict get $f q] [dict get $f dr_db] [dict get $f run_s]]
    set largest 0.0
    set previous {}
    set first {}
    lassign [::spectrum::read_columns [file join $records $corner trim.dat] 2] numbers frequencies
    foreach n $numbers f0 $frequencies {
        if {$previous ne {}} {
            set largest [expr {max($largest, ($previous - $f0) / $previous * 100.0)}]
        } else {
            set first $f0
        }
        set previous $f0
    }
    lappend steps [format "| %s | %.2f | %.2f | %.2f |" $corner [expr {$first / 1e3}] [expr {$previous / 1e3}] $largest]
}

# unmet items
set unmet {}
foreach line [split [::run::slurp [file join $root signoff pending]] \n] {
    if {[regexp {^(\S+)\s+(.*)$} $line -> key reason] && [string index $key 0] ne "#"} {
        lappend unmet "- `$key`: $reason"
    }
}

lassign [spread f0 %.2f] f0_min f0_typ f0_max
lassign [spread q %.3f] q_min q_typ q_max
lassign [spread gain_f0 %+.2f] g_min g_typ g_max
lassign [spread noise_corners %.1f] n_min n_typ n_max
lassign [spread power_corners %.1f] p_min p_typ p_max
lassign [spread psrr_20k %.1f] s_min s_typ s_max
lassign [spread psrr_400k %.1f] t_min t_typ t_max
lassign [spread pd_current %.3g] d_min d_typ d_max
lassign [spread pd_out %.2f] o_min o_typ o_max
lassign [spread wake %.0f] w_min w_typ w_max
lassign [spread gain_f0_vmid %+.2f] v_min v_typ v_max

# VMID's requirements from the noise and psrr benches, worst over the corners
set vmid_noise 0.0
set vmid_20k {}
set vmid_400k {}
set divider_20k {}
set divider_400k {}
foreach corner $corners {
    set noise [::run::bench_figures $folder noise $corner]
    set kelvin [expr {[dict get {tt_1v80_27C 27 ss_1v62_85C 85 ss_1v62_0C 0 ff_1v98_0C 0 ff_1v62_85C 85} $corner] + 273.15}]
    set density [expr {sqrt(4 * 1.380649e-23 * $kelvin * 10e3) * 1e9}]
    set vmid_noise [expr {max($vmid_noise, [dict get $noise noise_vmid_source_uvrms] / $density)}]
    set psrr [::run::bench_figures $folder psrr $corner]
    lappend vmid_20k [dict get $psrr vmid_rejection_20k_db]
    lappend vmid_400k [dict get $psrr vmid_rejection_400k_db]
    lappend divider_20k [dict get $psrr psrr_vmid_20k_db]
    lappend divider_400k [dict get $psrr psrr_vmid_400k_db]
}
set divider_20k [format %.1f [tcl::mathfunc::min {*}$divider_20k]]
set divider_400k [format %.1f [tcl::mathfunc::min {*}$divider_400k]]

# trim pins from a 1.62 V register at ff_1v98_0C
set pins [::run::bench_figures $folder ac ff_1v98_0C]
set pins_q [format %.3f [dict get $pins q_pins]]
set pins_gain [format %+.2f [dict get $pins gain_pins_db]]
lassign [spread pd_current_pins %.3g] e_min e_typ e_max

# output swing from the records, against the noise, power and f0 of the run
set records_run [::run::records_name $records]
set noise [::run::row_values $rows noise_corners]
set power [::run::row_values $rows power_corners]
set centre [::run::row_values $rows f0]
foreach {name unit} {noise_corners uV power_corners uW f0 kHz} {
    foreach record $rows {
        if {[lindex $record 0] eq $name && [lindex $record 3] ne $unit} {
            error "row $name is in [lindex $record 3] in the run, not in $unit"
        }
    }
}
set swing {}
set records_cells {}
foreach corner $corners {
    set search [file join $records $corner swingsearch]
    if {![file readable [file join $search spec swingsearch $corner command.log]]} {
        error "no swing records at $corner in $search; run make records first"
    }
    set figures [::run::bench_figures $search swingsearch $corner]
    foreach name {level_60db_mvrms thd_60db_db level_1pct_mvrms thd_1pct_db} {
        if {![dict exists $figures $name]} {
            error "the swing records at $corner hold no $name"
        }
    }
    lappend records_cells {*}[::run::extracted_cells $search swingsearch]
    foreach values [list $noise $power $centre] {
        if {![dict exists $values $corner]} {
            error "the run has no noise, power or f0 at $corner"
        }
    }
    set line "| $corner"
    set ranges {}
    set merits {}
    foreach label {60db 1pct} {
        set level [dict get $figures level_${label}_mvrms]
        set range [expr {20.0 * log10($level * 1e3 / [dict get $noise $corner])}]
        set merit [expr {[dict get $power $corner] * 1e-6 / (2.0 * [dict get $centre $corner] * 1e3 * pow(10.0, $range / 10.0))}]
        append line [format " | %.1f | %.2f" $level [dict get $figures thd_${label}_db]]
        lappend ranges [format %.1f $range]
        lappend merits [format %.2e $merit]
    }
    append line [format " | %.1f | %s | %.1f | %.2f | %s |" [dict get $noise $corner] [join $ranges " | "] \
        [dict get $power $corner] [dict get $centre $corner] [join $merits " | "]]
    lappend swing $line
}
set swing_text [join $swing \n]
set records_view [expr {$records_cells eq {} ? "schematic" : "extracted [join [lsort -unique $records_cells] {, }]"}]
set run_cells {}
foreach bench {noise power ac} {
    lappend run_cells {*}[::run::extracted_cells $folder $bench]
}
set run_view [expr {$run_cells eq {} ? "schematic" : "extracted [join [lsort -unique $run_cells] {, }]"}]

set vmid_noise [format %.2f $vmid_noise]
set supply_ua [format %.0f [expr {$p_typ / 1.8}]]
set power_round [format %.0f $p_typ]
set vmid_20k [format %.1f [tcl::mathfunc::min {*}$vmid_20k]]
set vmid_400k [format %.1f [tcl::mathfunc::min {*}$vmid_400k]]
set below_20k [format %.1f [expr {60.0 - $vmid_20k}]]
set below_400k [format %.1f [expr {50.0 - $vmid_400k}]]
set agreement_text [join $agreement \n]
set steps_text [join $steps \n]
set unmet_text [join $unmet \n]
set text [subst -nocommands {# Tobiq datasheet

Generated by `make datasheet` (tcl/datasheet.tcl, with the plots of tcl/plots.tcl and plot/*.gp) from $run, including its model bench, and from the records of `make records`. Do not edit it by hand.

Tobiq is a bandpass filter for the front of a mixed-signal chip's ADC. It selects a 20 kHz band with a Q of 2 and 0 dB of gain, and draws about $power_round uW at 1.8 V from one supply of 1.62 to 1.98 V over 0 to 85 C. It is an active-RC Tow-Thomas biquad of three two-stage Miller OTAs, with a passive RC post-filter on its output that removes the amplifiers' wideband noise above the band and drives the ADC's 5 pF sampling capacitor. Two 4-bit capacitor banks, set by pins, trim f0 to 20 kHz at the temperature of use.

## Key parameters

After the trim search at each corner's own supply and temperature, over the five corners of the results below. A1 and A2 are simulated as the extracted tobiq_integrator and A3 with the extracted tobiq_ota.

| Parameter | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|
| Supply | 1.62 | 1.80 | 1.98 | V | |
| Temperature | 0 | 27 | 85 | C | |
| f0 | $f0_min | $f0_typ | $f0_max | kHz | 19.4 to 20.6 |
| Q | $q_min | $q_typ | $q_max | | 1.8 to 2.2 |
| Gain at f0 | $g_min | $g_typ | $g_max | dB | -1 to +1 |
| Output noise, 100 Hz to 200 kHz | $n_min | $n_typ | $n_max | uV rms | 90 at ss_1v62_85C |
| Supply power | $p_min | $p_typ | $p_max | uW | 60 at tt_1v80_27C |
| Supply rejection at 20 kHz | $s_min | $s_typ | $s_max | dB | 60 (own row) |
| Supply rejection at 400 kHz | $t_min | $t_typ | $t_max | dB | 50 (own row) |
| Supply current, EN low | $d_min | $d_typ | $d_max | nA | 10 at tt_1v80_27C, 1000 (own rows) |
| OUT against VMID, EN low | $o_min | $o_typ | $o_max | mV | 10 (own row) |
| Wake-up, EN rising to OUT within 1% | $w_min | $w_typ | $w_max | us | 250 (own row) |
| Gain at f0, VMID behind 20 kOhm | $v_min | $v_typ | $v_max | dB | -1 to +1 (own row) |

## Pins

| Pin | Direction | Level | Load or drive |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | about $supply_ua uA at 1.8 V and 27 C |
| VSS | supply | 0 V | |
| VMID | input | VDD/2 | gates, the banks' 100 kOhm hold resistors and, with EN low, the OTAs' output holds; see VMID requirements |
| IN | input | VMID ± 0.3 V | R1, about 1 MOhm, to a virtual ground |
| OUT | output | VMID ± 0.3 V at 200 mV rms | 5 pF, the ADC's sampling capacitor |
| TA[3:0] | input | logic levels of any supply from 1.62 to 1.98 V, static | one buffer on VDD a bit, gates only |
| TB[3:0] | input | as TA | as TA |
| EN | input | VSS or VDD, active high | gates only; low powers the filter down |

Each trim bit passes through a static buffer on VDD inside tobiq_integrator, so the banks' switch gates swing VSS to VDD whatever supply drives the pins. A high pin at 1.62 V on a 1.98 V supply leaves the buffer's input pfet with 0.36 V, which keeps it off. At ff_1v98_0C with every trim pin's high level at 1.62 V from a source of its own, the chosen step gives Q = $pins_q and $pins_gain dB at f0 (own rows q_pins and gain_pins, limits 1.8 to 2.2 and ±1 dB). With EN low on a 1.98 V supply and every pin high at 1.62 V the filter draws $e_min to $e_max nA (own row pd_current_pins, limit 1000 nA).

## Application circuit

```
  chip supply ──┬───────────────────────────────────── VDD
                │                        ┌──────────────────┐
             20 MOhm                     │                  │
                ├──┬── VMID buffer ──────┤ VMID  Tobiq  OUT ├──► ADC (5 pF, 400 kS/s)
             20 MOhm  ┴ 130 pF           │                  │
                │                        │                  │
   VSS ─────────┘      signal source ────┤ IN     TA, TB ◄──┼─── trim register, 1.62 to 1.98 V logic
                                         │        EN     ◄──┼─── power control
                                         └──────────────────┘
```

Drive VMID from the chip's mid-supply buffer, and take the buffer's input from VDD/2 through a first-order low-pass with its corner at or below 130 Hz (a divider of two 20 MOhm resistors with 130 pF, 122 Hz, as drawn). Without that filter VMID carries VDD's ripple straight to OUT (see VMID requirements). The benches model VMID as a VDD/2 source behind 10 kOhm, whose noise reaches OUT with a gain of about 2 near f0 and is counted in the noise figures. Feed IN at VMID from a source of 1 kOhm or less. Connect OUT straight to the ADC's sampling capacitor. The post-filter is sized for 5 pF sampled at 400 kS/s, with the ADC holding its previous sample between samples. An ADC that resets its capacitor to VMID needs a buffer of its own. The trim pins take logic levels from a register on any supply of 1.62 to 1.98 V. The switch gates then carry VDD's ripple, which the supply rejection figures count.

## VMID requirements

VMID is the filter's reference. OUT follows VMID near f0 when IN does not, and the off plates of both banks return their signal current into VMID, so its source must meet the table below. The figures are the worst over the five corners of $run.

| Quantity | Requirement | What sets it |
|---|---|---|
| Source impedance, DC to 100 kHz | 20 kOhm or less | gain at f0 $v_min to $v_max dB with 20 kOhm (own row gain_f0_vmid, limit ±1 dB), against $g_min to $g_max dB with the benches' 10 kOhm |
| Source impedance, 100 kHz to 10 MHz | 10 kOhm or less | the phase margins, taken with the benches' 10 kOhm, because the hold resistors put VMID inside each integrator's loop |
| Noise density, 100 Hz to 200 kHz | 13 nV/rtHz or less | each nV/rtHz adds $vmid_noise uV rms at OUT, added in power to the noise figures, which count the benches' 10 kOhm |
| Ripple against VDD's, 20 kHz | $below_20k dB or more below | VMID's ripple reaches OUT - VMID only $vmid_20k dB down, so this keeps its share 60 dB under VDD's ripple |
| Ripple against VDD's, 400 kHz | $below_400k dB or more below | $vmid_400k dB down at 400 kHz, against the 50 dB of the supply rejection row |

A VMID made as VDD/2 by a plain divider fails the ripple lines. The psrr bench prints that case too, with VMID and IN following VDD/2 and OUT read against VMID. It gives $divider_20k dB at 20 kHz and $divider_400k dB at 400 kHz at worst over the corners (psrr_vmid_20k_db and psrr_vmid_400k_db), against the $below_20k and $below_400k dB that the ripple lines ask. The 130 Hz low-pass of the application circuit adds about 44 dB at 20 kHz and 70 dB at 400 kHz, which meets both.

## Power-down

EN low turns off the reference, its start-up branch and every OTA, and holds each OTA's output at VMID, so the loop restarts from rest and OUT sits at VMID whatever IN does. The trim pins keep their levels, but the buffers park every bank switch gate at VMID, so each switch and each hold is off with all its terminals near VMID. A trickle of a few nanoamperes, which grows with VDD, keeps the bank's wells inside VSS and VDD by at least 0.18 V at 1.98 V, so no terminal pair of a bank device exceeds 1.8 V in power-down either (own row overload_swing, whose bench checks EN low as a second state). With EN high again the reference starts and the filter settles. The wake bench drives a full-scale 20 kHz tone with 50 mV of offset at IN throughout, and the powerdown bench measures the supply current after EN falls.

| Quantity | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|
| Supply current, EN low | $d_min | $d_typ | $d_max | nA | 10 at tt_1v80_27C, 1000 |
| Supply current, EN low on 1.98 V, trim pins high at 1.62 V | $e_min | $e_typ | $e_max | nA | 1000 |
| OUT against VMID, EN low | $o_min | $o_typ | $o_max | mV | 10 |
| Wake-up, EN rising to OUT within 1% of its settled amplitude | $w_min | $w_typ | $w_max | us | 250 |

A low pulse on EN as short as 1 us restarts the filter: the wake bench prints the recovery after such a pulse (recover_us).

## Response

![Response at the five corners](plots/response.png)

![Output noise density with and without the post-filter](plots/noise.png)

The post-filter lowers the noise density above the band, where the OTAs' noise would otherwise fold into the ADC's samples.

![Supply rejection](plots/psrr.png)

## Results

Every row of the specification and the project's own rows, at every corner, from $run. A1 and A2 are the extracted tobiq_integrator and A3 has the extracted tobiq_ota. The reference, the resistors around the OTAs and the post-filter are schematic.

<!-- results begin -->
<!-- results end -->

## Model

The real-number SystemVerilog model (model/, run in Icarus) takes its parameters from block simulations at the same corner: R1, Rq, R2, R4, R3 and C3 from the netlist's own devices, Rpf and Cpf from tobiq_postfilter, C0 and Cu from the drawn integrator at codes 0 and 15, and each OTA's DC gain, its pole fitted through the gain at 20 kHz, its input noise at 20 kHz and its output limits from the extracted tobiq_ota. The model bench runs the transistors' trim search and compares f0 at the codes it chose. The table is from the model bench of the same run (`make model-check` repeats it). Its DR is 200 mV rms over the model's output noise from 100 Hz to 200 kHz.

| Corner | TA | TB | f0, transistors (kHz) | f0, model (kHz) | Error (%) | Q, model | DR, model (dB) | Model run (s) |
|---|---|---|---|---|---|---|---|---|
$agreement_text

The specification's limit on the model's f0 error is 1%, and the stretch row on DR is 70 dB.

## Production trim

`make trim CORNER=...` runs the production search at one corner and prints the step, its codes and f0. The search steps n from 0 to 30 and sets TA = ceil(n/2) and TB = floor(n/2), so each step adds half a bank unit to the integrating capacitance. f0 falls monotonically with n, so a binary search brackets 20 kHz, both neighbours of the bracket are measured, and the step whose f0 lies nearest 20 kHz is kept. Run the search at the temperature of use and program its codes into the trim register.

| Corner | f0 at n = 0 (kHz) | f0 at n = 30 (kHz) | Largest step (%) |
|---|---|---|---|
$steps_text

These are the model's figures over the whole range (`make records`).

![f0 against the trim step](plots/trim.png)

Change the codes only while the input is quiet. The off plates are held at VMID, so a change of TA by one code at full scale moves OUT by 26.2 mV at tt_1v80_27C and 32.3 mV at ss_1v62_85C, and OUT is back within 1% of full scale after 60.2 and 63.2 us (`signoff sim signoff/tobiq.toml trimstep`, extracted).

## Distortion

![THD against output amplitude, model](plots/thd.png)

The model's distortion comes from its OTAs' output limits alone, which are linear within 0.01% up to 30% of the way to a rail. On the transistors the THD at 200 mV and at 300 mV rms is given in the results above, and the output swing below.

## Output swing

The filter is linear up to the OTAs' output limits and clips sharply beyond them. The table gives, at each corner, the output level at OUT at which the THD of a 20 kHz tone after the production trim reaches -60 dB and 1% (-40 dB), with the THD that the search reached there. `make records` finds each level by a search on the log of the level, within 0.5 dB of THD, on the transistors. The levels come from $records_run, with $records_view and the rest schematic. The output noise (100 Hz to 200 kHz, row noise_corners), the power (row power_corners) and f0 (row f0) come from $run, with $run_view and the rest schematic.

The dynamic range (DR) is each level over the output noise of the same corner. The figure of merit is P/(2 f0 DR), in which DR is taken as a power ratio, 10^(DR/10). Size the ADC's input range from the level at -60 dB of the worst corner.

| Corner | Level at -60 dB (mV rms) | THD reached (dB) | Level at 1% (mV rms) | THD reached (dB) | Noise (uV rms) | DR at -60 dB (dB) | DR at 1% (dB) | Power (uW) | f0 (kHz) | P/(2 f0 DR) at -60 dB (J) | P/(2 f0 DR) at 1% (J) |
|---|---|---|---|---|---|---|---|---|---|---|---|
$swing_text

## Power

The highest power at the five corners is $p_max uW. The crossings run (Crossings) gives the power at the crossings of the specification's ranges that the corners leave out, among them ff_1v98_85C with res and cap low.

## Unmet

The items below stand in the pending list. Only a SIGNOFF PASS from `signoff` is signed off.

$unmet_text
}]

set channel [open $target w]
puts -nonewline $channel $text
close $channel
puts "datasheet: wrote $target"
