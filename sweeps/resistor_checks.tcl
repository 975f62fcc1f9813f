source [file join [file dirname [info script]] common.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set work [lindex $argv 0]
if {$work eq ""} {
    set work /tmp/gulsa_resistor_checks
}

# each deck runs as plain ngspice and again under the spiceinit lines that signoff writes
set behaviours {
    plain {set num_threads=1}
    hsa   {set num_threads=1
set ngbehavior=hsa}
}

set decks {resistor_m resistor_m_direct resistor_orientation}

proc required {deck} {
    dict get {
        resistor_m {r_unit r_mult8 r_eight c_mim1_pf c_mim6_pf}
        resistor_m_direct {r_unit r_mult8 r_eight r_bare c_mim1_pf c_mim6_pf}
        resistor_orientation {r_forward r_reverse r_nine admittance_difference c_forward_ff c_reverse_ff c_srcp_ff c_srcn_ff}
    } $deck
}

proc run_deck {deck behaviour init} {
    global root work
    set folder [file join $work $deck $behaviour]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle $init
    puts $handle "echo spiceinit $behaviour"
    close $handle
    set log [file join $folder run.log]
    set status [catch {
        exec -ignorestderr sh -c "cd '$folder' && timeout 300 ngspice -b '[file join $root tb $deck.sp]'" >$log 2>@1
    } message]
    set text [read_file $log]
    if {$status} {
        fail "$deck ($behaviour): ngspice failed, see $log"
    }
    if {![regexp -line "^spiceinit $behaviour\$" $text]} {
        fail "$deck ($behaviour): ngspice did not read [file join $folder .spiceinit]"
    }
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        fail "$deck ($behaviour): $line"
    }
    return [figures $text]
}

proc expect {label value target tolerance} {
    if {![string is double -strict $value]} {
        fail "$label: no number ($value)"
    }
    set error [expr {abs($value - $target)}]
    set verdict [expr {$error <= $tolerance ? "holds" : "FAILS"}]
    puts [format "  %-58s %12.6g (expected %g)  %s" $label $value $target $verdict]
    return [expr {$verdict eq "holds"}]
}

set good 1
foreach {behaviour init} $behaviours {
    foreach deck $decks {
        set values [run_deck $deck $behaviour $init]
        puts "$deck ($behaviour)"
        dict for {name value} $values {
            puts [format "  %-20s = %s" $name $value]
        }
        foreach name [required $deck] {
            if {![dict exists $values $name]} {
                fail "$deck ($behaviour): $name was not printed"
            }
        }
        dict with values {}
        switch $deck {
            resistor_m {
                set good [expr {[expect "m=8 with mult=8, over one unit" [expr {$r_mult8 / $r_unit}] 1 0.01] && $good}]
                set good [expr {[expect "one unit over eight separate units" [expr {$r_unit / $r_eight}] 8 0.08] && $good}]
                set good [expr {[expect "MIM with MF=6 m=6, over one" [expr {$c_mim6_pf / $c_mim1_pf}] 6 0.06] && $good}]
            }
            resistor_m_direct {
                set good [expr {[expect "one unit over m=8, bare res_high_po called with m" [expr {$r_unit / $r_mult8}] 8 0.08] && $good}]
            }
            resistor_orientation {
                set good [expr {[expect "unit turned round, resistance ratio" [expr {$r_reverse / $r_forward}] 1 1e-9] && $good}]
                set good [expr {[expect "unit turned round, admittance change at 100 MHz" $admittance_difference 0 1e-9] && $good}]
                set good [expr {[expect "nine alternating units, srcp over srcn capacitance" [expr {$c_srcp_ff / $c_srcn_ff}] 1 1e-9] && $good}]
            }
        }
        unset -nocomplain {*}[dict keys $values]
    }
}

# xschem netlists the kit symbol's m from its mult attribute
set folder [file join $work xschem]
file delete -force $folder
file mkdir $folder $::env(HOME)/.xschem
write_file [file join $folder unit_m.sch] [join {
    "v {xschem version=3.4.5 file_version=1.2}"
    "C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=4 model=res_high_po_1p41 spiceprefix=X mult=1 m=8}"
    "C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=R2 L=4 model=res_high_po_1p41 spiceprefix=X mult=8}"
} \n]\n
if {[catch {exec -ignorestderr xschem -n -s -q -x --rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
        --tcl "set undo_type memory" -o $folder -N unit_m.spice [file join $folder unit_m.sch] >/dev/null 2>@1} message]} {
    fail "xschem failed: $message"
}
set netlist [read_file [file join $folder unit_m.spice]]
puts "xschem netlist of one unit with m=8 and one with mult=8"
foreach {instance attribute expected} {XR1 m=8 {mult=1 m=1} XR2 mult=8 {mult=8 m=8}} {
    if {![regexp -line "^$instance .*$" $netlist line]} {
        fail "xschem wrote no $instance"
    }
    set verdict [expr {[string match "*$expected" $line] ? "holds" : "FAILS"}]
    puts [format "  %-58s %s" "$attribute on the symbol gives $expected" $verdict]
    puts "    $line"
    set good [expr {$verdict eq "holds" && $good}]
}

if {!$good} {
    puts "resistor checks: FAIL"
    exit 1
}
puts "resistor checks: pass"
