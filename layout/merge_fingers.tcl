# usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED
# Magic writes every finger as a device of its own, about 800 for the core, which makes the
# whole-circuit transients four times slower than the schematic. Fingers of one device in
# parallel (same model, length, finger width, gate, bulk and the same two channel nets) are
# written as one instance with nf fingers and the sums of their junction areas and
# perimeters, as the schematic writes them. Capacitors and resistors pass unchanged.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED"
    exit 1
}
lassign $argv source target

proc fail {message} {
    puts stderr "merge_fingers.tcl: $message"
    exit 1
}

if {![file isfile $source] || ![file readable $source]} {
    fail "cannot read $source"
}
set channel [open $source r]
set lines [split [read $channel] \n]
close $channel

set head {}
set body {}
set tail {}
set devices [dict create]
set order {}
set place head
set fingers 0
foreach line $lines {
    if {$place eq "head"} {
        lappend head $line
        if {[string match ".subckt *" $line]} {
            set place body
        }
        continue
    }
    if {$place eq "tail" || [string match ".ends*" $line]} {
        set place tail
        lappend tail $line
        continue
    }
    if {![regexp {^X\S*\s} $line] || ![regexp {__[np]fet_} $line]} {
        lappend body $line
        continue
    }

    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6} {
        fail "unread device line: $line"
    }
    lassign $fields name drain gate sourcenet bulk model
    set parameters [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^(\w+)=([-+0-9.eE]+)$} $field -> key value] || ![string is double -strict $value]} {
            fail "unread parameter '$field' in: $line"
        }
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            fail "no $key in: $line"
        }
    }
    if {[dict exists $parameters nf] && [dict get $parameters nf] != 1} {
        fail "a device of more than one finger: $line"
    }

    # the channel nets in a fixed order, with the junctions following them
    set w [dict get $parameters w]
    set ad [dict get $parameters ad]
    set as [dict get $parameters as]
    set pd [dict get $parameters pd]
    set ps [dict get $parameters ps]
    if {[string compare $drain $sourcenet] > 0} {
        lassign [list $sourcenet $drain] drain sourcenet
        lassign [list $as $ad $ps $pd] ad as pd ps
    }
    set key [list $model [dict get $parameters l] $w $gate $bulk $drain $sourcenet]
    if {![dict exists $devices $key]} {
        lappend order $key
        dict set devices $key [dict create nf 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    }
    set device [dict get $devices $key]
    dict incr device nf
    foreach {name value} [list ad $ad as $as pd $pd ps $ps] {
        dict set device $name [expr {[dict get $device $name] + $value}]
    }
    dict set devices $key $device
    incr fingers
}
if {$fingers == 0} {
    fail "$source holds no transistor"
}

if {$place ne "tail"} {
    fail "$source has no complete .subckt"
}
set output $head
set index 0
foreach key $order {
    lassign $key model length width gate bulk drain sourcenet
    set device [dict get $devices $key]
    set nf [dict get $device nf]
    lappend output [format "Xm%d %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        [incr index] $drain $gate $sourcenet $bulk $model [expr {$width * $nf}] $length $nf \
        [dict get $device ad] [dict get $device as] [dict get $device pd] [dict get $device ps]]
}
lappend output {*}$body {*}$tail

set channel [open $target w]
puts $channel [join $output \n]
close $channel
puts "$target: $fingers fingers in [llength $order] devices"
