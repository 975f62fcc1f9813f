# usage: tclsh tests/logic/run.tcl ?-params FILE? ?-dir DIR?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here lib.tcl]

proc fail {message} {
    puts stderr "tests/logic/run.tcl: $message"
    exit 1
}

# options
set params_path [file join $root model gulsa_tt.params]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
foreach {option value} $argv {
    switch -- $option {
        -params {set params_path [file normalize $value]}
        -dir    {set dir [file normalize $value]}
        default {fail "unknown option '$option'"}
    }
}
if {[llength $argv] % 2} {
    fail "option '[lindex $argv end]' has no value"
}
file mkdir $dir

# The noisy cases run with this seed, so every run draws the same noise.
set seed 3
set sources [list [file join $root rtl gulsa_cal.sv] [file join $root model gulsa_model.sv]]
set case_files [list [file join $root tests cases logic_offsets.cases] [file join $root tests cases logic_events.cases]]

if {[catch {
    set params [logic::read_params $params_path]
    set cases [logic::read_cases $case_files]
    set listed [logic::read_misses [file join $root tests cases logic_misses.txt]]
} message]} {
    fail $message
}
set step [dict get $params trim_step_v]
set step_out [expr {$step * [dict get $params gain_c4]}]

# the bench's case file
set case_path [file join $dir logic_cases.txt]
set channel [open $case_path w]
foreach case $cases {
    puts $channel [logic::stimulus $case $step]
}
close $channel

proc simulate {name top files defines} {
    global dir
    set vvp [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    set options {}
    foreach {key value} $defines {
        lappend options -P$top.$key=$value
    }
    if {[catch {exec iverilog -g2012 -o $vvp -s $top {*}$options {*}$files > [file join $dir $name.compile.log] 2>@1}]} {
        fail "iverilog failed on $name, see [file join $dir $name.compile.log]"
    }
    set status [catch {exec vvp -n $vvp > $log 2>@1}]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status || [regexp -line {^(FATAL|ERROR|.*: error:).*$} $output]} {
        fail "vvp failed on $name, see $log"
    }
    return $output
}

# logic bench, once with the model quiet and once noisy
set misses {}
set count 0
foreach model {quiet noisy} noise {0.0 1.0} {
    set names {}
    foreach case $cases {
        if {[dict get $case noisy] == ($model eq "noisy")} {
            lappend names [dict get $case name]
        }
    }
    if {[llength $names] == 0} {
        continue
    }
    set output [simulate logic_$model tb_logic [concat $sources [file join $here tb_logic.sv]] \
                    [list PARAMS \"$params_path\" CASES \"$case_path\" STEP_OUT_V $step_out NOISE $noise SEED $seed]]
    if {[catch {logic::results $output $names} found]} {
        fail "$found (logic_$model.log)"
    }
    lappend misses {*}$found
    incr count [llength $names]
}

# reset test
set output [simulate reset tb_reset [concat [lindex $sources 0] [file join $here tb_reset.sv]] {}]
if {[catch {logic::unknowns $output} unknowns]} {
    fail $unknowns
}
foreach line [split $output \n] {
    if {[string match "unknown output*" $line]} {
        puts $line
    }
}

# listed misses stay in the case set, and only the others count as failures
lassign [logic::sort_misses $misses $listed] known unknown
foreach {name reason} $unknown {
    puts "miss $name: $reason"
}
foreach {name reason} $known {
    puts "listed miss $name: $reason"
}
puts "cases = $count"
puts "listed_misses = [expr {[llength $known] / 2}]"
puts "failures = [expr {[llength $unknown] / 2}]"
puts "unknowns = $unknowns"
