source [file join [file dirname [info script]] common.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set config [option config sweeps/gulsa_sweeps.toml]
set corners [option corners {tt ss ff}]
set jobs [option jobs 2]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "-jobs must be a whole number"
}
set work [option out /tmp/gulsa_slow_ramp]
set document [option doc doc/slow_ramp.rst]

set rows {slow_ramp_offset slow_ramp_clocks slow_ramp_startup}
set labels {
    slow_ramp_offset {Offset after calibration, code 1111}
    slow_ramp_clocks {Clocks from reset release to ready}
    slow_ramp_startup {Start-up after the supply reaches 90 %}
}

set tasks {}
foreach corner $corners {
    lappend tasks [list $corner [list $config slow_ramp --corner $corner -j 1 --out [file join $work $corner]] \
        [file join $work $corner.log]]
}
set runs [signoff_runs $tasks $jobs]
set results {}
dict for {corner run} $runs {
    lappend results {*}[row_lines [dict get $run log]]
}

# the bench's own figures, from its "slow_ramp CORNER: name=value, ..." lines
set figures {}
dict for {key run} $runs {
    set log [dict get $run log]
    foreach line [split [read_file $log] \n] {
        if {[regexp {^slow_ramp (\S+): (.*)$} $line -> corner list]} {
            foreach pair [split $list ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
                    fail "unread figure '$pair' in $log"
                }
                dict set figures $corner $name $value
            }
        }
    }
}

set table {}
set missed 0
set errors {}
foreach row $rows {
    foreach corner $corners {
        set found {}
        foreach result $results {
            if {[dict get $result name] eq $row && [dict get $result corner] eq $corner} {
                lappend found $result
            }
        }
        if {[llength $found] != 1} {
            lappend errors "$row at $corner: reported [llength $found] times"
            continue
        }
        set result [lindex $found 0]
        if {[dict get $result status] eq "missed"} {
            incr missed
        }
        lappend table [list [dict get $labels $row] $corner [number [dict get $result value]] \
            [dict get $result unit] [dict get $result limit] [dict get $result status] [dict get $result netlist]]
    }
}
# figures that no row judges, on the netlist that the judged rows name
set printed {
    bias_excursion_pct {Largest bias change after release} %
    reference_excursion_pct {Largest reference change after release} %
    release_after_t90_us {Release after the supply reaches 90 %} us
}
foreach {name label unit} $printed {
    foreach corner $corners {
        set netlists {}
        foreach result $results {
            if {[dict get $result corner] eq $corner} {
                lappend netlists [dict get $result netlist]
            }
        }
        set netlists [lsort -unique $netlists]
        if {[dict exists $figures $corner $name] && [llength $netlists] == 1} {
            lappend table [list $label $corner [number [dict get $figures $corner $name]] $unit printed "not judged" \
                [lindex $netlists 0]]
        }
    }
}
foreach corner $corners {
    foreach name [list ready_held {*}[lmap {name label unit} $printed {set name}]] {
        if {![dict exists $figures $corner $name]} {
            lappend errors "$name missing at $corner"
        }
    }
    if {[dict exists $figures $corner ready_held] && [dict get $figures $corner ready_held] != 1} {
        lappend errors "ready fell during the offset window at $corner"
    }
}
dict for {corner run} $runs {
    if {![exit_explained $run {}]} {
        lappend errors "signoff sim exited with status [dict get $run status] and no gating row missed, see [dict get $run log]"
    }
}
set seconds [expr [join [lmap {corner run} $runs {dict get $run seconds}] +]]
set cpu [expr [join [lmap {corner run} $runs {dict get $run cpu}] +]]

set summary [wrap "The power-up and calibration bench tb/slow_ramp.sp ramps the supply over 100 us, a hundred\
    times the ramp of the other benches, with the clock running from the start and the gain at code 1111.\
    rst_n is released 5 us after the supply reaches 90 %, so the calibration runs while the supply is still\
    rising from 95 to 98 % of its final value. Start-up is timed against the currents 0.1 us before that\
    release, and a negative time means that they settled before the supply reached 90 %. The offset is\
    averaged over the same window after ready as in the calibration bench, without mismatch. The run was made on\
    revision [revision]. Its figures were simulated on the netlist named in the last column and judged\
    by signoff sim against the rows of sweeps/gulsa_sweeps.toml, which repeat the bounds of the offset,\
    cal_clocks and startup rows. signoff names a run schematic when any cell comes from its schematic:\
    here gulsa_core was simulated from its extracted layout and every other cell from its schematic.\
    $missed of [expr {[llength $rows] * [llength $corners]}] judged results\
    missed. [string totitle [count_of [llength $tasks] run]] took [format %.0f $cpu] s of CPU time, [join $jobs] at a time,\
    each with this command at the corner of its rows::"]
set text ".. generated by sweeps/slow_ramp.tcl (make slow-ramp); edit the script, not this file

Power-up from a slow supply ramp
================================

$summary

   signoff sim $config slow_ramp --corner CORNER -j 1 --out FOLDER

[table {Figure Corner Value Unit Limit Result Netlist} $table]
"
finish [file join $root $document] $text [llength $table] $missed $errors
