proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
}

# figures printed as "name = number" by echo
proc figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "figure $name is not a number: $value"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc option {name default} {
    global argv
    set index [lsearch -exact $argv -$name]
    if {$index < 0} {
        return $default
    }
    set value [lindex $argv [expr {$index + 1}]]
    if {$value eq ""} {
        fail "-$name needs a value"
    }
    return [split $value ,]
}

# signoff's report of one row at one crossing, or of a row it could not measure; any other "row"
# line is unreadable
proc row_lines {log} {
    set rows {}
    foreach line [split [read_file $log] \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {[regexp {^row (\S+), not measured: (.*)$} $line -> name reason]} {
            lappend rows [dict create name $name status "not measured" netlist "" value "" unit "" \
                limit "" corner "" settings {} reason $reason]
            continue
        }
        if {![regexp {^row (\S+), (met|missed) on the (\S+): (\S+) (\S+) \((.*)\) at (\S+)(.*)$} \
                $line -> name status netlist value unit limit corner at]} {
            fail "unread line in $log: $line"
        }
        set settings [dict create]
        foreach setting [split [string trim $at]] {
            if {![regexp {^(\w+)=(\S+)$} $setting -> key number] || ![string is double -strict $number]} {
                fail "unread setting '$setting' in $log: $line"
            }
            dict set settings $key $number
        }
        lappend rows [dict create name $name status $status netlist $netlist value $value \
            unit $unit limit $limit corner $corner settings $settings]
    }
    return $rows
}

# the rows of the locked limits whose figure comes from these benches, in file order
proc spec_rows {path benches} {
    set rows {}
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} [read_file $path]] \x01] 1 end] {
        set block [lindex [split [string map {"\[\[" \x02} $block] \x02] 0]
        if {![regexp -line {^name = "([^"]+)"} $block -> name] ||
            ![regexp -line {^figure = "([^".]+)\.([^"]+)"} $block -> bench figure]} {
            fail "unread spec block in $path: [string range $block 0 60]"
        }
        if {$bench ni $benches} {
            continue
        }
        set stretch [regexp -line {^stretch = true} $block]
        lappend rows [dict create name $name bench $bench figure $figure stretch $stretch]
    }
    return $rows
}

# signoff sim prints one line a row over all that a call sweeps, so each crossing is a call of its own;
# tasks are {key arguments log ?program? ?folder?}, by default signoff sim from the project's root,
# and up to jobs of them run at once
proc signoff_runs {tasks jobs} {
    global running wake argv
    set running {}
    set finished {}
    if {"-reuse" in $argv} {
        foreach task $tasks {
            lassign $task key arguments log program
            if {$program eq ""} {
                set program "signoff sim"
            }
            dict set running $key [dict create command [join [list $program {*}$arguments]] log $log done 1 \
                status [reused_status $log.time]]
        }
        return [collect_runs]
    }
    foreach task $tasks {
        while {[dict size $running] >= $jobs} {
            vwait wake
            set finished [dict merge $finished [collect_runs]]
        }
        start_run {*}$task
    }
    while {[dict size $running] > 0} {
        vwait wake
        set finished [dict merge $finished [collect_runs]]
    }
    set ordered {}
    foreach task $tasks {
        set key [lindex $task 0]
        dict set ordered $key [dict get $finished $key]
    }
    return $ordered
}

# with -reuse, the logs of an earlier run are read again and nothing is simulated
proc reused_status {times} {
    if {[regexp {non-zero status (\d+)} [read_file $times] -> status]} {
        return $status
    }
    return 0
}

proc start_run {key arguments log {program "signoff sim"} {folder ""}} {
    global root running
    if {$folder eq ""} {
        set folder $root
    }
    set times $log.time
    file delete $times
    file mkdir [file dirname $log]
    set command [join [list $program {*}$arguments]]
    set script "cd '$folder' && exec /usr/bin/time -o '$times' -f '%e %U %S' $command >'$log' 2>&1"
    set channel [open |[list sh -c $script] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list end_run $channel $key]
    dict set running $key [dict create command $command log $log done 0]
}

proc end_run {channel key} {
    global running wake
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict set running $key status $status
    dict set running $key done 1
    set wake 1
}

proc collect_runs {} {
    global running
    set finished {}
    dict for {key run} $running {
        if {![dict get $run done]} {
            continue
        }
        set times [dict get $run log].time
        set measured [split [string trim [lindex [split [string trim [read_file $times]] \n] end]]]
        if {[llength $measured] != 3} {
            fail "no times in $times"
        }
        lassign $measured seconds user system
        dict set run seconds $seconds
        dict set run cpu [expr {$user + $system}]
        dict unset run done
        puts [format "%-28s %7.1f s %7.1f s cpu  exit %d  %s" $key $seconds [dict get $run cpu] \
            [dict get $run status] [dict get $run command]]
        dict set finished $key $run
        dict unset running $key
    }
    return $finished
}

proc revision {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        fail "no git revision: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "no git status: $changes"
    }
    if {$changes ne ""} {
        return "$commit with uncommitted changes"
    }
    return $commit
}

# reStructuredText simple table
proc table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}]]
    set lines [list $rule]
    lappend lines [string trimright [join [lmap cell $header width $widths {format %-*s $width $cell}]]]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}]]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc number {value} {
    if {[string is double -strict $value]} {
        return [format %.4g $value]
    }
    return $value
}

proc wrap {text {width 96}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return [join $lines \n]
}

proc count_of {count noun} {
    if {$count == 1} {
        return "one $noun"
    }
    return "$count ${noun}s"
}

# signoff sim exits 1 when a gating row is missed; any other non-zero exit is an error
proc exit_explained {run stretched} {
    if {[dict get $run status] == 0} {
        return 1
    }
    foreach row [row_lines [dict get $run log]] {
        if {[dict get $row status] eq "missed" && [dict get $row name] ni $stretched} {
            return 1
        }
    }
    return 0
}

# writes a sweep's table, then fails if any crossing or corner was not read
proc finish {path text results missed errors} {
    write_file $path $text
    puts "[file tail [file dirname $path]]/[file tail $path]: $results results, $missed missed"
    if {[llength $errors]} {
        foreach error $errors {
            puts stderr "error: $error"
        }
        exit 1
    }
}
