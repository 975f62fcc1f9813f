# usage: tclsh layout/merge_fingers.tcl EXTRACTED SCHEMATIC MERGED
# Magic writes every finger as a device of its own, about 800 for the core, which makes the
# whole-circuit transients four times slower than the schematic. Fingers of one device in
# parallel (same model, length, finger width, gate, bulk and the same two channel nets) are
# written as one instance with nf fingers and the sums of their junction areas and
# perimeters, as the schematic writes them. Each transistor and resistor takes the name of a
# schematic device with the same model, length and port nets, so that the noise breakdown
# finds it. The extraction does not keep the names of inner nets, so devices that differ only
# there take their names in the schematic's order, and the p and n sides of such a pair can
# be swapped. Dummies are named dummy, and capacitors pass unchanged.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED SCHEMATIC MERGED"
    exit 1
}
lassign $argv source schematic target

proc fail {message} {
    puts stderr "merge_fingers.tcl: $message"
    exit 1
}

proc read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [regsub -all {\n\+} $text " "] \n]
}

# a device's identity: model, length, control net, bulk and its two other nets in order. The
# loose identity writes every inner net as ?
proc identity {model length control bulk first second {loose 0}} {
    set nets {}
    foreach net [list $control $bulk $first $second] {
        lappend nets [expr {!$loose || $net in $::ports || $net eq "" ? $net : "?"}]
    }
    lassign $nets control bulk first second
    return [list $model [expr {double($length)}] $control $bulk {*}[lsort [list $first $second]]]
}

proc length_of {fields line} {
    foreach field $fields {
        if {[regexp -nocase {^l=([-+0-9.eE]+)$} $field -> value]} {
            return $value
        }
    }
    fail "no length in: $line"
}

# schematic names, in the schematic's order for devices of one identity
set names [dict create]
set loose [dict create]
set ports {}
foreach line [read_lines $schematic] {
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 0] eq ".subckt"} {
        set ports [lrange $fields 2 end]
        continue
    }
    if {![regexp {^X} [lindex $fields 0]]} continue
    if {[regexp {__[np]fet_} $line]} {
        lassign $fields name drain gate sourcenet bulk model
        set nets [list $gate $bulk $drain $sourcenet]
    } elseif {[regexp {__res_} $line]} {
        lassign $fields name first second bulk model
        set nets [list {} $bulk $first $second]
    } else {
        continue
    }
    set length [length_of $fields $line]
    dict lappend names [identity $model $length {*}$nets] $name
    dict lappend loose [identity $model $length {*}$nets 1] $name
}
if {[dict size $names] == 0 || [llength $ports] == 0} {
    fail "$schematic holds no .subckt with devices"
}

# the name of the first unused device of the same identity, else of the same loose identity
proc take_name {model length control bulk first second} {
    global names loose
    set name {}
    foreach table {names loose} looseness {0 1} {
        set key [identity $model $length $control $bulk $first $second $looseness]
        foreach candidate [expr {[dict exists [set $table] $key] ? [dict get [set $table] $key] : {}}] {
            if {$candidate ni $::taken} {
                set name $candidate
                break
            }
        }
        if {$name ne ""} break
    }
    if {$name ne ""} {
        lappend ::taken $name
    }
    return $name
}
set taken {}

set lines [read_lines $source]

set head {}
set body {}
set tail {}
set devices [dict create]
set order {}
set place head
set fingers 0
set dummies 0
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
    if {[regexp {^X\S*\s} $line] && [regexp {__res_} $line]} {
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields old first second bulk model
        set name [take_name $model [length_of $fields $line] {} $bulk $first $second]
        if {$name eq "" && $first eq $second && $first eq $bulk} {
            set name Xdummy[incr dummies]
        } elseif {$name eq ""} {
            fail "no schematic resistor for: $line"
        }
        lappend body [join [lreplace $fields 0 0 $name]]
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
foreach key $order {
    lassign $key model length width gate bulk drain sourcenet
    set device [dict get $devices $key]
    set nf [dict get $device nf]
    set name [take_name $model $length $gate $bulk $drain $sourcenet]
    if {$name eq ""} {
        if {$drain ne $sourcenet || $gate ne $drain} {
            fail "no schematic device for the fingers of $model between $drain and $sourcenet, gate $gate"
        }
        set name Xdummy[incr dummies]
    }
    lappend output [format "%s %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        $name $drain $gate $sourcenet $bulk $model [expr {$width * $nf}] $length $nf \
        [dict get $device ad] [dict get $device as] [dict get $device pd] [dict get $device ps]]
}
lappend output {*}$body {*}$tail
dict for {key list} $names {
    foreach name $list {
        if {$name ni $taken} {
            fail "no extracted device for $name"
        }
    }
}

set channel [open $target w]
puts $channel [join $output \n]
close $channel
puts "$target: $fingers fingers in [llength $order] devices"
