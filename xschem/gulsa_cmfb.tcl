# writes gulsa_cmfb.sch: tclsh xschem/gulsa_cmfb.tcl
source [file join [file dirname [info script]] sch.tcl]
sch_open [file join [file dirname [info script]] gulsa_cmfb.sch]
sch_ports ipin {cm vocm vtn vbl inp inn b3 b2 b1 b0 ibias}
sch_ports opin {vgp vcp icm}
sch_ports iopin {vdd vss}
sch_text "written by gulsa_cmfb.tcl" -600 -500

# the replica copies one side's steered current at 1/64, so the loads start at the right current
# after a code change and the error amplifier trims only the mismatch. Its own bleed copy, from
# the same gate as the core's bleeds, takes out the share that never reaches the loads.
foreach {group weight bit} {a 1 {} 0 1 b0 1 2 b1 2 4 b2 3 8 b3} {
    sch_row "replica, weight $weight"
    nfet MRT$group nfet_01v8 "rs$group vtn vss vss" [expr {9 * $weight}] 1.1 [expr {3 * $weight}] "1/64 of a tail, same 3 um fingers"
    pfet MRB$group pfet_01v8_lvt "rc$group vbl vdd vdd" [expr {3 * $weight}] 3 $weight "1/64 of a bleed, same 3 um fingers"
    nfet MRC$group nfet_01v8 "rc$group icm rs$group rs$group" [expr {3.75 * $weight}] 0.6 $weight "input device finger at its density, holds the tail drain"
    well_diode DW$group "rs$group vdd" [expr {8 + 4 * $weight}] [expr {12 + 3 * $weight}] "own p-well in the deep n-well"
    if {$bit eq ""} {
        nfet MRS$group nfet_01v8 "vgp vdd rc$group vss" 2 0.15 1 "always on, matches the switches"
    } else {
        nfet MRS$group nfet_01v8 "vgp $bit rc$group vss" [expr {2 * $weight}] 0.15 $weight "switch to the diode"
        nfet MRD$group nfet_01v8 "vdd ${bit}n rc$group vss" [expr {2 * $weight}] 0.15 $weight "switch to vdd, keeps the source running"
        pfet MIP$bit pfet_01v8 "${bit}n $bit vdd vdd" 1 0.15 1 "inverter"
        nfet MIN$bit nfet_01v8 "${bit}n $bit vss vss" 0.5 0.15 1 "inverter"
    }
}

sch_row "input common mode for the replica cascodes"
sch_device res sky130_fd_pr/res_high_po_1p41.sym "name=RCP L=200 model=res_high_po_1p41 spiceprefix=X mult=1" "inp icm vss" "46 kOhm, loads the source by 0.1 %"
sch_device res sky130_fd_pr/res_high_po_1p41.sym "name=RCN L=200 model=res_high_po_1p41 spiceprefix=X mult=1" "inn icm vss" "46 kOhm"

sch_row "cascoded diode, a quarter of one side's load"
pfet MPD pfet_01v8 "xd vgp vdd vdd" 110 1.08 6 "1/4 of a load source"
pfet MPDC pfet_01v8_lvt "vgp vcp xd vdd" 60 0.5 6 "1/4 of a load cascode"

# vcp follows the load current, so the load source keeps a small margin at every code and the
# load cascode stays out of triode at the low codes when hot. The fixed part holds vcp while the
# loads are still off at power-up.
sch_row "load cascode gate"
pfet MPM pfet_01v8 "copy vgp vdd vdd" 1.14 1.08 1 "1/386 of a load source by size"
nfet MNM1 nfet_01v8 "copy copy vss vss" 2 1 1 "mirror in"
nfet MNM2 nfet_01v8 "vcp copy vss vss" 4 1 1 "twice the copy, 6.5 uA at code 1111 and tt"
nfet MNV nfet_01v8 "vcp vtn vss vss" 1.5 1.1 1 "half a tail finger"
pfet MPV pfet_01v8_lvt "vcp vcp vdd vdd" 0.5 0.5 1 "narrow, 0.29 V across the load source at codes 0000 and 1111 at tt"

sch_row "error amplifier, output current into the diode"
nfet MEB nfet_01v8 "ibias ibias vss vss" 2 1 1 "10 uA in"
nfet MET nfet_01v8 "etail ibias vss vss" 2 1 1 "10 uA tail"
nfet ME1 nfet_01v8_lvt "emirror cm etail vss" 2 2 1 "lvt keeps the tail out of triode at ss"
nfet ME2 nfet_01v8_lvt "vgp vocm etail vss" 2 2 1 "gm sets the loop crossover"
pfet MEM pfet_01v8 "emirror emirror vdd vdd" 4 1 1 "mirror"
pfet MEO pfet_01v8 "vgp emirror vdd vdd" 4 1 1 "mirror"

# The error amplifier alone leaves the replica's mismatch divided by its gm on the output common
# mode, an estimated 180 mV at 3 sigma and code 1111, so a slow integrator beside it supplies
# the DC correction, with its zero well below the crossover. Its output stage carries only 10 uA,
# so that it cannot hold the loads at the supply while it leaves its rail after power-up.
sch_row "integrator"
nfet MAT nfet_01v8 "atail ibias vss vss" 0.5 2.5 1 "1 uA"
nfet MA1 nfet_01v8_lvt "amirror cm atail vss" 0.42 16 1 "gm about 1 uS"
nfet MA2 nfet_01v8_lvt "vint vocm atail vss" 0.42 16 1 "gm about 1 uS"
pfet MAM pfet_01v8 "amirror amirror vdd vdd" 2 8 1 "mirror, long for matching"
pfet MAO pfet_01v8 "vint amirror vdd vdd" 2 8 1 "mirror, long for matching"
mim CINT "vint vss" 27.5 27.5 "1.5 pF"

sch_row "integrator output, current into the diode"
nfet MFT nfet_01v8 "ftail ibias vss vss" 2 1 1 "10 uA tail, sets the correction range"
nfet MF1 nfet_01v8_lvt "fmirror vint ftail vss" 4 1 1 "gm about 100 uS"
nfet MF2 nfet_01v8_lvt "vgp vocm ftail vss" 4 1 1 "gm about 100 uS"
pfet MFM pfet_01v8 "fmirror fmirror vdd vdd" 8 1 1 "mirror"
pfet MFO pfet_01v8 "vgp fmirror vdd vdd" 8 1 1 "mirror"

sch_row "common-mode capacitor at the load tap"
mim CMID "cm vss" 70 70 "9.8 pF, sets the loop crossover"
wire_load CWG "vgp vss" 10f
sch_close
sch_symbol [file join [file dirname [info script]] gulsa_cmfb.sym] {cm in vocm in vtn in vbl in inp in inn in b3 in b2 in b1 in b0 in ibias in vgp out vcp out icm out vdd inout vss inout}
