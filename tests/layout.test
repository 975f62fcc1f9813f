package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gulsa-layout-[pid]]
file mkdir $scratch

set schematic [file join $scratch schematic.spice]
set channel [open $schematic w]
puts $channel {.subckt cell a b g s vss
XMA a g s vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=2
+ ad=1 as=1
XMB b g s vss sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1
XR1 a b vss sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
.ends}
close $channel

proc merge {text} {
    global root scratch schematic
    set source [file join $scratch extracted.spice]
    set channel [open $source w]
    puts -nonewline $channel $text
    close $channel
    set target [file join $scratch merged.spice]
    file delete $target
    exec [info nameofexecutable] [file join $root layout merge_fingers.tcl] $source $schematic $target
    set channel [open $target r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

set extraction {* core
.subckt cell a b g s vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.5
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=10 w=3 l=0.5
X2 b g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.5
X3 a b vss sky130_fd_pr__res_high_po_1p41 l=4
C0 a vss 1.5f
.ends cell
}

test merge-1.1 {parallel fingers in either orientation become one device, the rest pass} -body {
    merge $extraction
} -result {{* core} {.subckt cell a b g s vss} {XMA a g s vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=6 as=5 pd=14 ps=14} {XMB b g s vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=1 as=1 pd=4 ps=4} {XR1 a b vss sky130_fd_pr__res_high_po_1p41 l=4} {C0 a vss 1.5f} {.ends cell}}

test merge-1.2 {a finger of another length has no schematic device} -body {
    merge [string map {{w=3 l=0.5
X2} {w=3 l=0.6
X2}} $extraction]
} -returnCodes error -match glob -result {*no schematic device*}

test merge-1.3 {a schematic device with no fingers fails} -body {
    merge [string map {{X2 b g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.5
} {}} $extraction]
} -returnCodes error -match glob -result {*no extracted device for XMB*}

test merge-2.1 {missing file} -body {
    exec [info nameofexecutable] [file join $root layout merge_fingers.tcl] [file join $scratch none.spice] $schematic [file join $scratch out.spice]
} -returnCodes error -match glob -result {*cannot read*}

test merge-2.2 {garbled parameter} -body {
    merge [string map {w=3 w=three} $extraction]
} -returnCodes error -match glob -result {*unread parameter*}

test merge-2.3 {no transistor} -body {
    merge "* core\n.subckt cell a vss\nC0 a vss 1f\n.ends cell\n"
} -returnCodes error -match glob -result {*no transistor*}

file delete -force $scratch
cleanupTests
