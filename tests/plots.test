# Datasheet plot data

source [file join [file dirname [info script]] common.tcl]
source [file join $root tcl plots.tcl]

set plot_cases [file join [temporaryDirectory] plots]
file delete -force $plot_cases
file mkdir $plot_cases

# Write a file under the test folder and return its path.
proc write_case {name text} {
    set path [file join $::plot_cases $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read a whole file back.
proc read_case {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a tiny ASCII AC raw file with known ratios.
set ac_raw [write_case plots_ac.raw {Title: * tiny AC sweep for the plot tests
Plotname: AC Analysis
Flags: complex
No. Variables: 4
No. Points: 3
Variables:
	0	frequency	frequency grid=3
	1	v(out)	voltage
	2	v(in)	voltage
	3	v(vdd)	voltage
Values:
 0	1.000000e+03,0.000000e+00
	1.000000e+00,0.000000e+00
	1.000000e-01,0.000000e+00
	1.000000e+03,0.000000e+00

 1	2.000000e+04,0.000000e+00
	0.000000e+00,5.000000e-01
	1.000000e+00,0.000000e+00
	0.000000e+00,-5.000000e+01

 2	4.000000e+05,0.000000e+00
	3.000000e-03,4.000000e-03
	1.000000e+00,0.000000e+00
	1.000000e+00,0.000000e+00
}]

test plots-response-db {the response data holds the gain from IN to OUT in dB} -body {
    set rows [::plots::response $ac_raw]
    read_case [::plots::write_data [file join $plot_cases response.dat] $rows]
} -result "1000 20\n20000 -6.0206\n400000 -46.0206\n"

test plots-rejection-db {the rejection data holds VDD over OUT in dB} -body {
    set rows [::plots::rejection $ac_raw]
    read_case [::plots::write_data [file join $plot_cases psrr.dat] $rows]
} -result "1000 60\n20000 40\n400000 46.0206\n"

test plots-missing-raw {a missing raw file stops the response plot} -body {
    foreach corner $::plots::corners {
        write_case missing/spec/ac/$corner/command.log "trim: step 7\ntrim_n = 7\n"
    }
    ::plots::response_plot [file join $plot_cases missing] $plot_cases $plot_cases
} -returnCodes error -match glob -result {*tt_1v80_27C/ac_n7.raw does not exist}

test plots-missing-step {a log without the trim step is an error} -body {
    write_case nostep/command.log "trim: no step found\n"
    ::plots::trim_step [file join $plot_cases nostep]
} -returnCodes error -match glob -result {*command.log has no line 'trim_n = N'}

test plots-missing-vector {a raw file without the noise spectrum is an error} -body {
    ::plots::noise $ac_raw
} -returnCodes error -match glob -result {*plots_ac.raw: no plot matches*}

test plots-garbled-trim {a garbled line in trim.dat is an error naming the line} -body {
    ::plots::table [write_case garbled/trim.dat "# n f0_hz\n0 21000\n1 20,8e3\n2 20600\n"] 2
} -returnCodes error -match glob -result {*trim.dat line 3: '20,8e3' is not a number*}

test plots-short-trim {a line with one column in trim.dat is an error} -body {
    ::plots::table [write_case short/trim.dat "0 21000\n1\n"] 2
} -returnCodes error -match glob -result {*trim.dat line 2: expected 2 numbers, got '1'}

test plots-gnuplot-failure {a gnuplot error fails the plot} -body {
    ::plots::gnuplot [write_case broken.gp "plot no_such_variable\n"] [file join $plot_cases broken.png] {}
} -returnCodes error -match glob -result {gnuplot failed on *broken.gp:*}

test plots-exit-status {the script exits non-zero on a missing run folder} -body {
    set status [catch {exec tclsh [file join $root tcl plots.tcl] [file join $plot_cases no_run] \
        [file join $root tests cases plots_records] [file join $plot_cases out]} message]
    list $status [string match "*plots: run folder * does not exist*" $message]
} -result {1 1}
