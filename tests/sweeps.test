package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gulsa-sweeps-[pid]]
file mkdir $scratch

# helpers

proc scratch_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# runs a script against sweeps/common.tcl in a fresh tclsh; the result is {status output}
proc with_common {script} {
    global root
    set path [scratch_file driver.tcl "source [list [file join $root sweeps common.tcl]]\n$script\n"]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    return [list $status $output]
}

set log [scratch_file two_rows.log [join {
    "ac tt temp=85.0 vdd=1.98: gain_c0=0.049, bw_c0=133.6"
    "row gain_c0, met on the schematic: 0.04916 dB (at least -0.6, at most 0.6) at tt temp=85.0 vdd=1.98"
    "row thd_c0_stretch, missed on the schematic: -44.43 dBc (at most -46) at ss_rc_low temp=-40.0 vdd=1.62"
    "Not a sign-off. Schematic of gulsa_core"
} \n]\n]

set limits [scratch_file limits.toml [join {
    {kind = "models"}
    {[[corner]]}
    {name = "tt"}
    {[[spec]]}
    {name = "gain_c0"}
    {figure = "ac.gain_c0"}
    {max = 0.6}
    {[[spec]]}
    {name = "noise"}
    {figure = "noise.noise_nv"}
    {[[spec]]}
    {name = "thd_c0_stretch"}
    {figure = "thd.thd_c0"}
    {stretch = true}
    {[[bench]]}
    {name = "ac"}
} \n]\n]

# row lines

test rows-known {both rows of a log, with status, value, limit and settings} -setup {
    set print {proc print {path} {
        foreach row [row_lines $path] {
            puts [list [dict get $row name] [dict get $row status] [dict get $row value] [dict get $row unit] \
                [dict get $row limit] [dict get $row corner] [dict get $row settings] [dict get $row netlist]]
        }
    }}
} -body {
    with_common "$print\nprint [list $log]"
} -result [list 0 [join {
    {gain_c0 met 0.04916 dB {at least -0.6, at most 0.6} tt {temp 85.0 vdd 1.98} schematic}
    {thd_c0_stretch missed -44.43 dBc {at most -46} ss_rc_low {temp -40.0 vdd 1.62} schematic}
} \n]]

test rows-not-measured {a row signoff could not measure comes back as such, with its reason} -body {
    set unmeasured [scratch_file unmeasured.log "row startup, not measured: start_us is -9.5588, at most 5 by its sign alone\n"]
    with_common "set row \[lindex \[row_lines [list $unmeasured]\] 0\]
        puts \[list \[dict get \$row name\] \[dict get \$row status\] \[dict get \$row reason\]\]"
} -result {0 {startup {not measured} {start_us is -9.5588, at most 5 by its sign alone}}}

test rows-summary-fails {a row summed over a sweep is not one crossing, and fails} -body {
    set summary [scratch_file summary.log "row startup, met on the schematic: 0.47 us (at most 5) at tt temp=-35.0; 3 values from 0.45 to 0.47\n"]
    lindex [with_common [list row_lines $summary]] 0
} -result 1

test rows-garbled-fails {a row line in an unknown form fails} -body {
    set garbled [scratch_file garbled.log "row gain_c0, passed: 0.04916 dB at tt\n"]
    lindex [with_common [list row_lines $garbled]] 0
} -result 1

test rows-missing-log-fails {a log that is not there fails} -body {
    lindex [with_common [list row_lines [file join $scratch absent.log]]] 0
} -result 1

test exit-explained {a non-zero exit stands only where a gating row was missed} -body {
    set stretch_only [scratch_file stretch_only.log [join {
        "row gain_c0, met on the schematic: 0.04916 dB (at least -0.6, at most 0.6) at tt temp=85.0 vdd=1.98"
        "row thd_c0_stretch, missed on the schematic: -44.43 dBc (at most -46) at tt temp=85.0 vdd=1.98"
    } \n]\n]
    set gating [scratch_file gating.log [join {
        "row thd_c0, missed on the schematic: -37.77 dBc (at most -38) at ff_rc_high temp=-40.0 vdd=1.62"
        "row thd_c0_stretch, missed on the schematic: -37.77 dBc (at most -46) at ff_rc_high temp=-40.0 vdd=1.62"
    } \n]\n]
    lmap {status log} [list 1 $stretch_only 1 $gating 0 $stretch_only] {
        lindex [with_common "puts \[exit_explained {status $status log [list $log]} thd_c0_stretch\]"] 1
    }
} -result {0 1 1}

# rows of the limits

test spec-rows-known {rows of the chosen benches in file order, stretch marked} -setup {
    set print {proc print {path benches} {
        foreach row [spec_rows $path $benches] {
            puts [list [dict get $row name] [dict get $row bench] [dict get $row stretch]]
        }
    }}
} -body {
    with_common "$print\nprint [list $limits] {ac thd}"
} -result [list 0 "gain_c0 ac 0\nthd_c0_stretch thd 1"]

test spec-rows-garbled-fails {a spec block without a figure fails} -body {
    set broken [scratch_file broken.toml "\[\[spec\]\]\nname = \"gain_c0\"\nmax = 0.6\n"]
    lindex [with_common [list spec_rows $broken {ac}]] 0
} -result 1

# printed figures

test figures-known {name = number lines, other lines left alone} -body {
    with_common {puts [figures "Doing analysis\nr_unit = 1199.12\n  r_eight = 149.89\nnote: a = b c\n"]}
} -result {0 {r_unit 1199.12 r_eight 149.89}}

test figures-garbled-fails {a figure that is not a number fails} -body {
    lindex [with_common {figures "r_unit = nan(ind)\n"}] 0
} -result 1

# rows that come back in either order keep their own values

test rows-either-order {the same two rows in both orders give the same pairs} -setup {
    set helper {proc row_pairs {path} {lmap row [row_lines $path] {list [dict get $row corner] [dict get $row status] [dict get $row value]}}}
} -body {
    set forward [scratch_file forward.log [join {
        "row gain_c4, met on the schematic: 24.1 dB (at least 23.48, at most 24.68) at tt temp=85.0 vdd=1.98"
        "row gain_c4, missed on the schematic: 24.9 dB (at least 23.48, at most 24.68) at ff temp=85.0 vdd=1.98"
    } \n]\n]
    set backward [scratch_file backward.log [join {
        "row gain_c4, missed on the schematic: 24.9 dB (at least 23.48, at most 24.68) at ff temp=85.0 vdd=1.98"
        "row gain_c4, met on the schematic: 24.1 dB (at least 23.48, at most 24.68) at tt temp=85.0 vdd=1.98"
    } \n]\n]
    set pairs {}
    foreach path [list $forward $backward] {
        lappend pairs [lindex [with_common "$helper\nputs \[lsort \[row_pairs [list $path]\]\]"] 1]
    }
    list [expr {[lindex $pairs 0] eq [lindex $pairs 1]}] [lindex $pairs 0]
} -result {1 {{ff missed 24.9} {tt met 24.1}}}

file delete -force $scratch
cleanupTests
