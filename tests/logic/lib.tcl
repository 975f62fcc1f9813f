source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas lib.tcl]

namespace eval logic {
    variable period 50.0
    variable kinds {rst 1 gain 2 glitch 3 bias 4}
    variable slots 4
}

# the numbered lines of a file that are neither blank nor # comments
proc logic::read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend kept $number $line
        }
    }
    return $kept
}

# name value lines
proc logic::read_params {path} {
    set params {}
    foreach {number line} [read_lines $path] {
        if {[llength $line] != 2 || ![meas::is_number [lindex $line 1]]} {
            error "$path:$number: not a 'name value' line: $line"
        }
        dict set params [lindex $line 0] [expr {double([lindex $line 1])}]
    }
    foreach name {trim_step_v gain_c4} {
        if {![dict exists $params $name]} {
            error "$path has no $name"
        }
    }
    if {[dict get $params trim_step_v] <= 0 || [dict get $params gain_c4] <= 0} {
        error "$path: trim_step_v and gain_c4 must be positive"
    }
    return $params
}

# An event on a rising clock edge would race the flops. After release the
# clock rises 25 ns past every 50 ns, and ready rises on one of those edges.
proc logic::on_edge {base time} {
    variable period
    set phase [expr {fmod($time + ($base eq "ready" ? 0.0 : $period / 2.0), $period)}]
    return [expr {abs($phase) < 1e-6 || abs($phase - $period) < 1e-6}]
}

proc logic::parse_event {token} {
    variable kinds
    set pattern {^(\w+)@(ready\+)?([0-9]+(?:\.[0-9]+)?|never)(?:/([0-9]+(?:\.[0-9]+)?))?(?:=([01]{4}))?$}
    if {![regexp $pattern $token -> kind base at width code]} {
        error "garbled event '$token'"
    }
    if {![dict exists $kinds $kind]} {
        error "unknown event '$kind' in '$token'"
    }
    set base [expr {$base eq "" ? "release" : "ready"}]
    set needs [dict get {rst {1 0} gain {0 1} glitch {1 1} bias {0 0}} $kind]
    if {($width ne "") != [lindex $needs 0] || ($code ne "") != [lindex $needs 1]} {
        error "event '$token' does not have the fields of $kind"
    }
    if {$at eq "never"} {
        if {$kind ne "bias" || $base ne "release"} {
            error "only bias@never may be never, not '$token'"
        }
        return [list $kind $base -1 0 0]
    }
    if {$width ne "" && $width <= 0} {
        error "event '$token' has no width"
    }
    if {$width eq ""} {
        set width 0
    }
    foreach edge [list $at [expr {$at + $width}]] {
        if {[on_edge $base $edge]} {
            error "event '$token' falls on a rising clock edge"
        }
    }
    return [list $kind $base $at $width [expr {$code eq "" ? 0 : [scan $code %b]}]]
}

# name gain offset model expect events, with the offset in trim steps
proc logic::parse_case {line} {
    variable slots
    if {[catch {llength $line} count] || $count < 6} {
        error "a case needs name, gain, offset, model, expect and events: $line"
    }
    lassign $line name gain offset model expect
    set tokens [lrange $line 5 end]
    if {![regexp {^\w+$} $name]} {
        error "bad case name '$name'"
    }
    if {![regexp {^[01]{4}$} $gain]} {
        error "$name: gain '$gain' is not four binary digits"
    }
    if {![meas::is_number $offset]} {
        error "$name: offset '$offset' is not a number"
    }
    if {$model ni {quiet noisy}} {
        error "$name: model '$model' is neither quiet nor noisy"
    }
    set case [dict create name $name gain [scan $gain %b] offset [expr {double($offset)}] \
                  noisy [expr {$model eq "noisy"}] trim -1 residual 0 steady 0 idle 0 events {}]
    foreach item [split $expect ,] {
        if {[regexp {^trim=([0-9]{1,2})$} $item -> trim] && [scan $trim %d] <= 63} {
            dict set case trim [scan $trim %d]
        } elseif {$item in {residual steady idle}} {
            dict set case $item 1
        } else {
            error "$name: unknown expectation '$item'"
        }
    }
    if {[dict get $case idle] == ([dict get $case trim] >= 0)} {
        error "$name: expect either trim=N or idle"
    }
    if {$tokens ne "-"} {
        set biases 0
        foreach token $tokens {
            set event [parse_event $token]
            if {[lindex $event 0] eq "bias"} {
                incr biases
            }
            dict lappend case events $event
        }
        if {$biases > 1} {
            error "$name: more than one bias event"
        }
        if {[llength [dict get $case events]] > $slots} {
            error "$name: more than $slots events"
        }
    }
    return $case
}

proc logic::read_cases {paths} {
    set cases {}
    set names {}
    foreach path $paths {
        foreach {number line} [read_lines $path] {
            if {[catch {parse_case $line} case]} {
                error "$path:$number: $case"
            }
            set name [dict get $case name]
            if {$name in $names} {
                error "$path:$number: case $name is listed twice"
            }
            lappend names $name
            lappend cases $case
        }
    }
    if {[llength $cases] == 0} {
        error "no cases in [join $paths {, }]"
    }
    return $cases
}

# cases that fail and stay in: a name or glob pattern and its reason a line
proc logic::read_misses {path} {
    set listed {}
    foreach {number line} [read_lines $path] {
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> pattern reason]} {
            error "$path:$number: '$line' has no reason"
        }
        lappend listed $pattern $reason
    }
    return $listed
}

# the misses split into those that a listed pattern covers and the others
proc logic::sort_misses {misses listed} {
    set known {}
    set unknown {}
    foreach {name reason} $misses {
        set covered 0
        foreach {pattern -} $listed {
            if {[string match $pattern $name]} {
                set covered 1
            }
        }
        if {$covered} {
            lappend known $name $reason
        } else {
            lappend unknown $name $reason
        }
    }
    return [list $known $unknown]
}

# one line of the bench's case file, with the offset in volts
proc logic::stimulus {case step} {
    variable kinds
    set fields [list [dict get $case name] [dict get $case gain] \
                    [format %.9e [expr {[dict get $case offset] * $step}]]]
    foreach key {noisy trim residual steady idle} {
        lappend fields [dict get $case $key]
    }
    lappend fields [llength [dict get $case events]]
    foreach event [dict get $case events] {
        lassign $event kind base at width code
        lappend fields [dict get $kinds $kind] [expr {$base eq "ready"}] $at $width $code
    }
    return [join $fields " "]
}

# the bench's pass and miss lines for the cases it was given
proc logic::results {output names} {
    set seen {}
    set misses {}
    set reported ""
    foreach line [split $output \n] {
        if {[regexp {^pass (\w+) } $line -> name]} {
            dict incr seen $name
        } elseif {[regexp {^miss (\w+): (.+)$} $line -> name reason]} {
            dict incr seen $name
            lappend misses $name $reason
        } elseif {[regexp {^failures = (\d+)$} $line -> reported]} {
        }
    }
    foreach name $names {
        if {![dict exists $seen $name]} {
            error "the bench did not report case $name"
        }
        if {[dict get $seen $name] != 1} {
            error "the bench reported case $name [dict get $seen $name] times"
        }
    }
    if {[dict size $seen] != [llength $names]} {
        error "the bench reported cases it was not given"
    }
    if {$reported eq "" || $reported != [llength $misses] / 2} {
        error "the bench's failure count '$reported' does not match its miss lines"
    }
    return $misses
}

proc logic::unknowns {output} {
    if {[regexp -all -line {^unknowns = (\d+)$} $output] != 1} {
        error "the reset test printed no single unknowns line"
    }
    regexp -line {^unknowns = (\d+)$} $output -> count
    return $count
}
