# usage: tclsh meas/noise_groups.tcl FILE
# FILE is the noise1 plot of a one-point .noise run with a summary point, written by
# ngspice as an ASCII raw file. Prints the input-referred density of each group of
# devices in nV/rtHz as noise_GROUP_nv.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

if {[llength $argv] != 1} {
    meas::fail "usage: tclsh meas/noise_groups.tcl FILE"
}
set path [lindex $argv 0]
if {![file isfile $path] || ![file readable $path]} {
    meas::fail "cannot read $path"
}
set channel [open $path r]
set lines [split [read $channel] \n]
close $channel

# header
set count -1
set points -1
set index 0
foreach line $lines {
    incr index
    if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
    if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
    if {$line eq "Variables:"} break
}
if {$count < 2 || $points != 1 || $index >= [llength $lines]} {
    meas::fail "$path is not a one-point ASCII raw file"
}

set names {}
for {set row 0} {$row < $count} {incr row} {
    set fields [regexp -all -inline {\S+} [lindex $lines [expr {$index + $row}]]]
    if {[llength $fields] < 2 || [lindex $fields 0] != $row} {
        meas::fail "$path: variable $row is garbled"
    }
    lappend names [lindex $fields 1]
}

set start [expr {$index + $count}]
if {[lindex $lines $start] ne "Values:"} {
    meas::fail "$path: no values after the $count variables"
}
set values {}
foreach line [lrange $lines [expr {$start + 1}] end] {
    foreach field [regexp -all -inline {\S+} $line] {
        lappend values $field
    }
}
if {[llength $values] != $count + 1 || [lindex $values 0] != 0} {
    meas::fail "$path: expected one point of $count values"
}
foreach name $names value [lrange $values 1 end] {
    if {![meas::is_number $value]} {
        meas::fail "$path: '$value' of $name is not a number"
    }
    set density($name) [expr {double($value)}]
}
foreach name {inoise_spectrum onoise_spectrum} {
    if {![info exists density($name)] || $density($name) <= 0} {
        meas::fail "$path has no $name"
    }
}
set gain [expr {$density(onoise_spectrum) / $density(inoise_spectrum)}]

# A device is listed with its total and each of its generators, so only names that no
# other name extends are summed.
set generators {}
foreach name [lsort $names] {
    if {![regexp {^onoise[._]} $name] || $name eq "onoise_spectrum"} continue
    if {[llength $generators] && [string match "[lindex $generators end]\[._\]*" $name]} {
        set generators [lreplace $generators end end]
    }
    lappend generators $name
}

set groups {
    source {^(rsp|rsn)}
    pair {xcore\.xmi[pn]\.}
    tail {xcore\.xmt[pn]\.}
    rdeg {xcore\.xrd}
    load {xcore\.xmp[pn]\.}
    load_cascode {xcore\.xmpc[pn]\.}
    rl {xcore\.xrl}
    steering {xcore\.xm(sa|ca|l|d|cl|cd)[0-9]*[pn]\.}
    bleed {xcore\.xmbl[pn]\.}
    bias_pair {xcore\.x(mb[12]|rb)}
    trim {xtrim\.}
    reference {x(iref|ota_ref)\.}
    cm_loop {xcmfb\.}
    bias {x(bias|ota)\.}
    well {xwell}
}
foreach {group pattern} $groups {
    set power($group) 0.0
}
set power(other) 0.0
set total 0.0
foreach name $generators {
    set device [regsub {^onoise[._][a-z]\.} $name {}]
    set device [regsub {^onoise_} $device {}]
    set chosen other
    foreach {group pattern} $groups {
        if {[regexp -- $pattern $device]} {
            set chosen $group
            break
        }
    }
    set square [expr {$density($name) ** 2}]
    set power($chosen) [expr {$power($chosen) + $square}]
    set total [expr {$total + $square}]
}
if {abs(sqrt($total) / $density(onoise_spectrum) - 1) > 0.01} {
    meas::fail "$path: the generators add up to [format %.4g [expr {sqrt($total)}]], the output noise is $density(onoise_spectrum)"
}

foreach group [concat [dict keys $groups] other] {
    meas::print noise_${group}_nv [expr {sqrt($power($group)) / $gain * 1e9}] %.4f
}
