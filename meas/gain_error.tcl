# usage: tclsh meas/gain_error.tcl FILE FREQ PERIODS WINDOWS
# FILE holds the differential input and output of one transient in which the
# gain code steps through codes 0 to 4. WINDOWS holds a line "FROM TO" in
# seconds for each code, as the bench writes them from its timeline; the fit of
# code n spans PERIODS periods from its FROM, and must end by its TO.
# Prints gain_cN in dB for each code and gain_err_db, the largest distance in
# dB from the nominal gain of 20 log10(2^N).

source [file join [file dirname [file normalize [info script]]] lib.tcl]

if {[llength $argv] != 4} {
    meas::fail "usage: tclsh meas/gain_error.tcl FILE FREQ PERIODS WINDOWS"
}
lassign $argv path freq periods windows
set freq [meas::positive $freq frequency]
set periods [meas::count $periods "period count"]

# a window for each code, each long enough for the periods that are fitted
set rows [meas::read_rows $windows]
if {[llength $rows] != 5 || [llength [lindex $rows 0]] != 2} {
    meas::fail "$windows has [llength $rows] lines of [llength [lindex $rows 0]] numbers, not a line FROM TO for each of the 5 codes"
}
set starts {}
foreach row $rows code {0 1 2 3 4} {
    lassign $row from to
    if {$from < 0 || $to <= $from} {
        meas::fail "$windows: the window of code $code, $from to $to s, does not run forward from zero or later"
    }
    if {$periods / $freq > ($to - $from) * (1 + 1e-9)} {
        meas::fail "$windows: $periods periods at [format %g $freq] Hz do not fit in the window of code $code, $from to $to s"
    }
    lappend starts [expr {double($from)}]
}

lassign [meas::read_pairs $path] scale columns
if {[llength $columns] != 2} {
    meas::fail "$path has [llength $columns] data columns, the input and the output are needed"
}

# fit each window
# Every figure is worked out before any is printed, so a failure at a late code
# leaves no partial result on stdout.
set gains {}
set worst 0.0
foreach start $starts code {0 1 2 3 4} {
    set stop [expr {$start + $periods / $freq}]
    set amplitudes {}
    foreach values $columns name {input output} {
        lassign [meas::window $scale $values $start $stop] times samples
        if {[llength $times] < 8 * $periods} {
            meas::fail "$path has [llength $times] samples in $periods periods at code $code, fewer than 8 a period"
        }
        set amplitude [lindex [meas::sine_fit $times $samples $freq] 0]
        if {$amplitude <= 1e-12 * [meas::peak $samples]} {
            meas::fail "$path has no tone at [format %g $freq] Hz in the $name at code $code"
        }
        lappend amplitudes $amplitude
    }

    set gain [expr {20 * log10([lindex $amplitudes 1] / [lindex $amplitudes 0])}]
    set error [expr {abs($gain - 20 * log10(2 ** $code))}]
    lappend gains $gain
    set worst [expr {max($worst, $error)}]
}

foreach gain $gains code {0 1 2 3 4} {
    meas::print gain_c$code $gain %.4f
}
meas::print gain_err_db $worst %.4f
