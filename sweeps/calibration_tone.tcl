source [file join [file dirname [info script]] common.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set config [option config sweeps/gulsa_sweeps.toml]
set corner [option corner tt]
# full scale at code 1111, 300 mVppd at the output, is about 9.4 mV peak at the source at 24 dB
set full [option full 9.4]
set fractions [option fractions {0 1/3 2/3 1}]
# every amplitude at each phase, since the comparator sees the tone at one phase
set phases [option phases {0 45 90 135 180 225 270 315}]
set jobs [option jobs 2]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "-jobs must be a whole number"
}
if {[llength $corner] != 1} {
    fail "-corner takes one corner"
}
if {![string is double -strict $full] || $full <= 0} {
    fail "-full must be a positive amplitude in mV"
}
set work [option out /tmp/gulsa_calibration_tone]
set document [option doc doc/calibration_tone.rst]

# each point is {key amplitude_mV phase_deg fraction}, every amplitude at the first phase, then at the next
set amplitudes {}
foreach fraction $fractions {
    if {![regexp {^(\d+(?:\.\d+)?)(?:/(\d+))?$} $fraction -> numerator denominator] || $denominator eq "0"} {
        fail "-fractions takes numbers or ratios such as 2/3, not '$fraction'"
    }
    set share [expr {$denominator eq "" ? double($numerator) : double($numerator) / $denominator}]
    lappend amplitudes [list [format %.4g [expr {$share * $full}]] $fraction]
}
set points {}
foreach phase $phases {
    if {![string is double -strict $phase]} {
        fail "-phases takes numbers of degrees, not '$phase'"
    }
    set index 0
    foreach amplitude $amplitudes {
        lassign $amplitude mv fraction
        # a tone of no amplitude has no phase, so it runs once
        if {$mv != 0 || $phase eq [lindex $phases 0]} {
            lappend points [list a${index}_p$phase $mv $phase $fraction]
        }
        incr index
    }
}

set tasks {}
foreach point $points {
    lassign $point key amplitude phase
    lappend tasks [list $key [list $config cal_tone --corner $corner --at tone_mv=$amplitude --at tone_deg=$phase \
        -j 1 --out [file join $work $key]] [file join $work $key.log]]
}
set runs [signoff_runs $tasks $jobs]

set rows {cal_tone_offset cal_tone_clocks cal_tone_ready}
set table {}
set missed 0
set judged 0
set errors {}
set netlists {}
foreach point $points {
    lassign $point key amplitude phase fraction
    set log [dict get $runs $key log]

    # the bench's own figures, from its "cal_tone CORNER tone_mv=A tone_deg=P: name=value, ..." line
    set figures {}
    foreach line [split [read_file $log] \n] {
        if {[regexp {^cal_tone (\S+)( .*)?: (.*)$} $line -> at settings list]} {
            set pairs [split $list ,]
            if {![regexp {^\s*\w+=} [lindex $pairs 0]]} {
                lappend errors "the run at $amplitude mV, $phase degrees failed: $list"
                continue
            }
            foreach pair $pairs {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
                    lappend errors "unread figure '$pair' in $log"
                    continue
                }
                dict set figures $name $value
            }
        }
    }
    foreach name {trim_code pins_open_mv pins_search_mv tone_left_mv} {
        if {![dict exists $figures $name]} {
            lappend errors "$name missing at $amplitude mV, $phase degrees, see $log"
            dict set figures $name ""
        }
    }

    set result {}
    foreach row $rows {
        set found {}
        foreach line [row_lines $log] {
            if {[dict get $line name] eq $row} {
                lappend found $line
            }
        }
        if {[llength $found] != 1} {
            lappend errors "$row at $amplitude mV, $phase degrees: reported [llength $found] times in $log"
            dict set result $row [dict create status "not read" value "" netlist ""]
            continue
        }
        set line [lindex $found 0]
        set settings [dict get $line settings]
        if {[dict get $line status] eq "not measured"} {
            lappend errors "$row at $amplitude mV, $phase degrees: not measured, [dict get $line reason]"
        } elseif {[dict get $line corner] ne $corner || ![dict exists $settings tone_mv] ||
                  [dict get $settings tone_mv] != $amplitude || ![dict exists $settings tone_deg] ||
                  [dict get $settings tone_deg] != $phase} {
            lappend errors "$row in $log is not at $corner, $amplitude mV, $phase degrees"
        } else {
            incr judged
            if {[dict get $line status] eq "missed"} {
                incr missed
            }
            lappend netlists [dict get $line netlist]
        }
        dict set result $row $line
    }

    set offset [dict get $result cal_tone_offset]
    set clocks [dict get $result cal_tone_clocks]
    set ready [dict get $result cal_tone_ready]
    # with no tone, the pins hold only what the switches leave, which is no share of anything
    set share [expr {$amplitude == 0 || [dict get $figures pins_open_mv] eq "" || [dict get $figures pins_open_mv] == 0 ? "" :
        [format %.3g [expr {100.0 * [dict get $figures pins_search_mv] / [dict get $figures pins_open_mv]}]]}]
    set status [expr {"missed" in [list [dict get $offset status] [dict get $clocks status] [dict get $ready status]]
        ? "missed" : [dict get $offset status]}]
    lappend table [list $amplitude $fraction $phase [number [dict get $figures pins_search_mv]] $share \
        [number [dict get $figures trim_code]] [number [dict get $offset value]] [number [dict get $clocks value]] \
        [number [dict get $ready value]] [number [dict get $figures tone_left_mv]] $status]
}
# the largest offset at each amplitude over the phases
set worst {}
foreach amplitude $amplitudes {
    lassign $amplitude mv fraction
    set found {}
    foreach row $table {
        if {[lindex $row 0] == $mv && [string is double -strict [lindex $row 6]]} {
            lappend found $row
        }
    }
    if {[llength $found] == 0} {
        continue
    }
    set largest [lindex [lsort -real -decreasing -index 6 $found] 0]
    set codes [lsort -integer -unique [lmap row $found {lindex $row 5}]]
    set status [expr {[llength [lsearch -all -exact [lmap row $found {lindex $row end}] missed]] ? "missed" : "met"}]
    lappend worst [list $mv $fraction [llength $found] [lindex $largest 6] [lindex $largest 2] \
        [join [lsort -unique [list [lindex $codes 0] [lindex $codes end]]] " to "] $status]
}
dict for {key run} $runs {
    if {![exit_explained $run {}]} {
        lappend errors "signoff sim exited with status [dict get $run status] and no gating row missed, see [dict get $run log]"
    }
}
set netlists [lsort -unique $netlists]
if {[llength $netlists] > 1} {
    lappend errors "the runs name more than one netlist: $netlists"
}
set cpu [expr [join [lmap {key run} $runs {dict get $run cpu}] +]]

set summary [wrap "The power-up and calibration bench tb/cal_tone.sp calibrates once, at code 1111, with a 10 MHz\
    tone at the input from the start: the tone rises with the supply, runs through the offset search and\
    stops once ready is high, as a preceding stage that sends its signal through the calibration would,\
    and the offset is then averaged over the first window of the timeline in tb/fixture.spice, with no\
    tone left at the input (Tone left is the tone's peak at the source in that window). The\
    amplitude is the tone's peak differential amplitude at the 100 ohm source, and full scale at code 1111,\
    300 mVppd at the output, is $full mV there. During the search gulsa_calsw shorts the amplifier's\
    input across the source, so part of the tone stays at the pins; that part is its peak at the pins\
    during the search (Pins), from its rms over whole periods, and its share of the peak at the pins with\
    rst_n low.\
    The comparator decides every 4 clocks, which is 2 periods of the tone, so it sees the tone at one phase\
    and trims the tone's value there along with the offset; the phase is that of the tone at time 0, 0\
    degrees being the phase of the whole-circuit bench, and every amplitude but zero is run at each\
    phase. Every run is without mismatch at $corner, judged by signoff sim against the rows of\
    sweeps/gulsa_sweeps.toml, which repeat the bounds of the offset, cal_clocks and cal_ready rows; a\
    point misses when any of the three does. The run was made on revision [revision]. Its figures were\
    simulated on the [join $netlists]: signoff names a run schematic when any cell comes from its schematic, and\
    here gulsa_core was simulated from its extracted layout and every other cell from its schematic.\
    $missed of $judged judged results missed. [string totitle [count_of [llength $tasks] run]] took\
    [format %.0f $cpu] s of CPU time, $jobs at a time, each with this command at its amplitude and\
    phase::"]
set text ".. generated by sweeps/calibration_tone.tcl (make calibration-tone); edit the script, not this file

Calibration with a tone at the input
====================================

$summary

   signoff sim $config cal_tone --corner $corner --at tone_mv=AMPLITUDE --at tone_deg=PHASE -j 1 --out FOLDER

[table {{Source mV} {Full scale} {Phase deg} {Pins mV} {Pins %} {Trim code} {Offset mV} Clocks {Ready low} {Tone left mV} Result} $table]

The largest offset at each amplitude over its phases, the phase at which it came, and the trim codes
found over them; the result is missed when any phase missed:

[table {{Source mV} {Full scale} Phases {Largest offset mV} {At phase deg} {Trim codes} Result} $worst]

Offset is the magnitude of the output offset after the calibration, at most 10 mV; clocks run from
the reset release to ready, at most 64; ready low counts the offset window if ready is low in it,
at most 0.
"
finish [file join $root $document] $text [llength $table] $missed $errors
