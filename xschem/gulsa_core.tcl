# writes gulsa_core.sch: tclsh xschem/gulsa_core.tcl
source [file join [file dirname [info script]] sch.tcl]
sch_open [file join [file dirname [info script]] gulsa_core.sch]
sch_ports ipin {inp inn vgp vcp vcl vtn vcas vbl gl3 gl2 gl1 gl0 gd3 gd2 gd1 gd0 gc3 gc2 gc1 gc0}
sch_ports opin {outp outn cm}
sch_ports iopin {srcp srcn rb nb1 nb2 vdd vss}
sch_text "written by gulsa_core.tcl" -600 -500

# the p-wells of the input pair and of MB2 are brought out at srcp, srcn and rb, where the level
# above adds their junctions to the deep n-well, because the extraction gives no well junctions
foreach side {p n} {
    sch_row "input pair and tail, side $side"
    nfet MI$side nfet_01v8 "sn$side in$side src$side src$side" 240 0.6 64 "L 0.6 for flicker at 10 MHz, W sets the gain with the tail current"
    nfet MT$side nfet_01v8 "src$side vtn vss vss" 576 1.1 192 "3 um fingers as every vtn copy, L 1.1 for 50 mV above vdsat at ff, 1.62 V and 85 C"

    # The bleed carries about half of the tail current into the steering node, so the steering
    # array, its cascodes and the loads carry the rest and need less headroom. The signal current
    # still passes whole, since the bleed is a current source.
    sch_row "bleed, side $side"
    pfet MBL$side pfet_01v8_lvt "sn$side vbl vdd vdd" 192 3 64 "64 x the one-finger bleed diode, L 3 for low gm against its noise"

    # lvt cascodes, so that vcl sits lower for the same drain voltage of the steering devices
    sch_row "steering, side $side"
    nfet MSA$side nfet_01v8 "la$side vcas sn$side vss" 24 0.5 1 "always-on unit, 42 uA at tt behind the bleed, 24 um wide for headroom and 12 um2 for matching"
    nfet MCA$side nfet_01v8_lvt "out$side vcl la$side vss" 10 0.5 1 "load cascode, L 0.5 for the load and dump split"
    foreach bit {0 1 2 3} {
        set weight [expr {1 << $bit}]
        set w [expr {24 * $weight}]
        set wc [expr {10 * $weight}]
        nfet ML$bit$side nfet_01v8 "l$bit$side gl$bit sn$side vss" $w 0.5 $weight "load, weight $weight"
        nfet MCL$bit$side nfet_01v8_lvt "out$side gc$bit l$bit$side vss" $wc 0.5 $weight "load cascode, off with its segment"
        nfet MD$bit$side nfet_01v8 "d$bit$side gd$bit sn$side vss" $w 0.5 $weight "dump, weight $weight"
        nfet MCD$bit$side nfet_01v8_lvt "vdd vcl d$bit$side vss" $wc 0.5 $weight "dump cascode, same density as the load one"
    }

    sch_row "load, side $side"
    pfet MP$side pfet_01v8 "x$side vgp vdd vdd" 440 1.08 24 "4 x cmfb diode, long for Rout and noise"
    pfet MPC$side pfet_01v8_lvt "out$side vcp x$side vdd" 240 0.5 24 "lvt so vcp fits at 1.62 V, 3/4 of the width a full-current cascode had"
}

sch_row "load resistors, with the common-mode tap"
unit_resistor RL1 "outp rlp vss" "two units a half, 2.4 kOhm"
unit_resistor RL2 "rlp cm vss" "unit"
unit_resistor RL3 "rln cm vss" "unit, mirrored"
unit_resistor RL4 "outn rln vss" "unit, mirrored"

# the degeneration units alternate, so each source carries four head ends
sch_row "degeneration, eight units in parallel, 150 Ohm"
foreach unit {0 1 2 3 4 5 6 7} {
    if {$unit % 2} {set nets "srcn srcp vss"} else {set nets "srcp srcn vss"}
    unit_resistor RD$unit $nets "unit"
}

sch_row "constant-gm pair"
nfet MB1 nfet_01v8 "nb1 nb1 vss vss" 12 0.6 1 "same L as the pair, at 3/4 of its density"
nfet MB2 nfet_01v8 "nb2 nb1 rb rb" 48 0.6 4 "K = 4"
unit_resistor RB1 "rb rbm vss" "RB, one unit"
unit_resistor RB2 "rbm vss vss" "RB, two units in parallel"
unit_resistor RB3 "vss rbm vss" "RB, two units in parallel"
sch_close
sch_symbol [file join [file dirname [info script]] gulsa_core.sym] {inp in inn in vgp in vcp in vcl in vtn in vcas in vbl in gl3 in gl2 in gl1 in gl0 in gd3 in gd2 in gd1 in gd0 in gc3 in gc2 in gc1 in gc0 in outp out outn out cm out srcp inout srcn inout rb inout nb1 inout nb2 inout vdd inout vss inout}
