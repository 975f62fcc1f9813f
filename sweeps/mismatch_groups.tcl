source [file join [file dirname [info script]] common.tcl]

set run [option run ""]
if {$run eq "" || ![file isdirectory [file join $run spec ac]]} {
    fail "-run takes the --out folder of a 'signoff sim ... ac --samples N' run"
}
set work [option out [file join [file dirname $run] [file tail $run]_groups]]
set jobs [option jobs 2]
set codes [option codes 0]
set reference [lindex $codes 0]
set split [option split blocks]
set count [option samples 0]

# every device of the ac bench falls in the group of the first rule {cell instance group} that matches
# it, by regular expressions; a device that no rule matches fails the sweep
set rules [dict create blocks {
    gulsa_core {XMB[12]|XRB\d+} cgm
    gulsa_bias {XM(3|10|11)} tail
    gulsa_core {XMT[pn]} tail
    gulsa_core {XMI[pn]|Xdummy[34]} input
    gulsa_core {XRL\d+|XRD\d+|Xdummy[12]} res
    gulsa_core {XMPC?[pn]} load
    gulsa_core {XM(L|D|CL|CD)\d[pn]|XM(SA|CA)[pn]} steer
    gulsa_steer .* steer
    gulsa_bias|gulsa_ota .* bias
    gulsa_cmfb .* cmfb
    gulsa_ota_ref|gulsa_iref|gulsa_trimdac .* trim
    gulsa_calsw|gulsa_preamp|gulsa_strongarm|sky130_fd_sc_hd__buf_2|top .* other
} devices {
    gulsa_core {XMB[12]} cgm_pair
    gulsa_core {XRB\d+} rb
    gulsa_bias {XM[12]} bias_mirror
    gulsa_ota .* bias_ota
    gulsa_bias {XM(3|10|11)} rest
    gulsa_bias .* bias_other
    gulsa_core {XRL\d+} rl
    gulsa_core {XRD\d+|Xdummy[12]} rdeg
    gulsa_core {XM(SA|CA)[pn]} steer_fixed
    gulsa_core {XM(L|D|CL|CD)\d[pn]} steer_switched
    gulsa_steer .* steer_switched
    .* .* rest
}]
if {![dict exists $rules $split]} {
    fail "-split is one of: [dict keys $rules]"
}
set rules [dict get $rules $split]
set groups {}
foreach {cells instances group} $rules {
    if {$group ni $groups} {
        lappend groups $group
    }
}

proc group_of {cell instance} {
    global rules
    foreach {cells instances group} $rules {
        if {[regexp "^($cells)\$" $cell] && [regexp "^($instances)\$" $instance]} {
            return $group
        }
    }
    fail "no group for $instance in $cell"
}

# The kit's devices take mult only in the denominator of their mismatch terms, so a huge mult removes a
# device's mismatch and leaves its model and its place in the draw sequence as they were.
proc grouped {text {top 0}} {
    set cell [expr {$top ? "top" : ""}]
    set lines {}
    set used {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell [expr {$top ? "top" : ""}]
        } elseif {$cell ne "" && [regexp -nocase {^(x\S+)\s.*\ssky130_fd_pr__\S+} $line -> instance]} {
            set group [group_of $cell $instance]
            dict set used $group 1
            if {[regexp {\smult=\S+} $line]} {
                regsub {\smult=\S+} $line " mult={mm_$group}" line
            } else {
                append line " mult={mm_$group}"
            }
        }
        lappend lines $line
    }
    return [list [join $lines \n] [dict keys $used]]
}

proc ota_copy {cells} {
    if {![regexp {\n(\.subckt gulsa_ota .*?\n\.ends gulsa_ota)\n} $cells -> block]} {
        fail "no gulsa_ota in the cells"
    }
    return [string map {gulsa_ota gulsa_ota_ref} $block]
}

proc setting {config} {
    global groups
    set lines {}
    foreach group $groups {
        set on [expr {$config eq "all" || $config eq $group}]
        lappend lines "alterparam mm_$group=[expr {$on ? 1 : 1e12}]"
    }
    return [join $lines \n]
}

proc deck {text} {
    global groups codes
    if {![regexp {^(.*?)\n\.control\n.*?\n\.endc\n(.*)$} $text -> head tail]} {
        fail "no control block in the bench"
    }
    regsub -line {^\.include cells\.spice$} $head ".include cells_groups.spice" head
    regsub -line {^(xota_ref .*) gulsa_ota$} $head {\1 gulsa_ota_ref} head
    set params [join [lmap group $groups {string cat "mm_$group=1"}]]
    set control [list ".param $params" .control "set num_threads=1" "save outp outn inp inn"]
    foreach config [list all none {*}$groups all] {
        lappend control [setting $config]
        foreach code $codes {
            lappend control "alterparam code=$code" reset "ac lin 1 10meg 10meg" \
                "let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))" "echo \"gain_${config}_c$code = \$&gain\""
        }
    }
    lappend control .endc
    return "$head\n[join $control \n]\n$tail"
}

# sample folders in the order of their seeds
set samples [lsort -dictionary [glob -nocomplain -directory [file join $run spec ac] -type d *_sample_*]]
if {$count > 0} {
    set samples [lrange $samples 0 $count-1]
}
if {![llength $samples]} {
    fail "no mismatch samples in $run"
}
set init [file join $run spice .spiceinit]
set tasks {}
foreach sample $samples {
    set folder [file join $work [file tail $sample]]
    file mkdir $folder
    lassign [grouped [read_file [file join $sample cells.spice]]] cells used
    lassign [grouped [ota_copy $cells]] copy more
    write_file [file join $folder cells_groups.spice] "$cells\n$copy\n"
    lassign [grouped [deck [read_file [file join $sample run.sp]]] 1] bench top
    write_file [file join $folder groups.sp] $bench
    foreach group $groups {
        if {$group ni [concat $used $more $top]} {
            fail "no device of [file tail $sample] falls in the group $group"
        }
    }
    file copy -force $init [file join $folder .spiceinit]
    lappend tasks $folder
}

# at most jobs ngspice runs at once; with -reuse the logs of the last run are read again
set runs [signoff_runs [lmap folder $tasks {list $folder {-b groups.sp} [file join $folder groups.log] ngspice $folder}] $jobs]
dict for {folder ngspice_run} $runs {
    if {[dict get $ngspice_run status] != 0} {
        fail "ngspice failed in $folder, see [file join $folder groups.log]"
    }
}

# each group's shift of the gain from the same sample without mismatch; all is run first and last,
# so a change in the draws between resets shows as drift
set configs [list all {*}$groups]
set rows {}
set shifts [dict create]
set drift 0.0
foreach folder $tasks {
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^(gain_\w+) = (\S+)$} [read_file [file join $folder groups.log]]] {
        dict lappend values $name $value
    }
    foreach code $codes {
        foreach config [list none {*}$configs] {
            if {![dict exists $values gain_${config}_c$code]} {
                fail "no gain_${config}_c$code in [file join $folder groups.log]"
            }
        }
        set nominal [dict get $values gain_none_c$code]
        set first [lindex [dict get $values gain_all_c$code] 0]
        set last [lindex [dict get $values gain_all_c$code] end]
        set drift [expr {max($drift, abs($last - $first))}]
        foreach config $configs {
            set shift [expr {[lindex [dict get $values gain_${config}_c$code] 0] - $nominal}]
            dict lappend shifts [list $code $config] $shift
        }
    }
    set nominal [dict get $values gain_none_c$reference]
    set first [lindex [dict get $values gain_all_c$reference] 0]
    set row [list [file tail $folder] [format %.3f $nominal]]
    set residual [expr {$first - $nominal}]
    foreach config $configs {
        set shift [expr {[lindex [dict get $values gain_${config}_c$reference] 0] - $nominal}]
        lappend row [format %+.3f $shift]
        if {$config ne "all"} {
            set residual [expr {$residual - $shift}]
        }
    }
    lappend row [format %+.3f $residual]
    lappend rows $row
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# the groups' sigmas summed as independent terms, against the sigma of all of them at once
set summary {}
set header [list group]
foreach code $codes {
    lappend header "mean c$code (dB)" "sigma c$code (dB)"
}
set variance [dict create]
foreach code $codes {
    dict set variance $code 0.0
}
foreach config $configs {
    set row [list $config]
    foreach code $codes {
        lassign [statistics [dict get $shifts [list $code $config]]] mean sigma
        if {$config ne "all"} {
            dict set variance $code [expr {[dict get $variance $code] + $sigma ** 2}]
        }
        lappend row [format %+.4f $mean] [format %.4f $sigma]
    }
    lappend summary $row
}
set row [list "groups summed"]
foreach code $codes {
    lappend row "" [format %.4f [expr {sqrt([dict get $variance $code])}]]
}
lappend summary $row

set text [table [list sample nominal {*}$configs residual] $rows]
append text "\n\n" [table $header $summary] \n
append text "\nlargest change of the all-groups gain between the first and last run of a sample: [format %.2g $drift] dB\n"
write_file [file join $work groups.rst] $text
puts $text
