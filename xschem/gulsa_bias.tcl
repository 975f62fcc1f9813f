# writes gulsa_bias.sch: tclsh xschem/gulsa_bias.tcl
source [file join [file dirname [info script]] sch.tcl]
set ports {nb1 inout nb2 inout vgpb inout vtn out vcas out vcd out vocm out bias_ok out ib_ota inout
    ib_cm inout ib_pre inout ib_ota_ref inout vbl out rg in icm in vdd inout vss inout}
grid_open [file join [file dirname [info script]] gulsa_bias.sch] $ports

# the sizing table: the mirror unit (model, W, L, fingers), the bias_ok detector's fraction of
# it, the loop capacitor's multiplier, the vcas replica's width and the strings' unit lengths and
# counts; the ota's entries are in gulsa_ota.tcl
array set MIR [list model pfet_01v8 w 32 l 1 nf 4 det [expr {2.25 / 8}] cc_mf 6 rz 2 cas_w 5.04 \
    steer_l 28 steer_units 6 shift_l 22.5 shift_units 3]

# mirror row: fraction of the unit's width, on vgpb from vdd
proc mirror {name drain fraction nf col note} {
    global MIR
    fet_at $name $MIR(model) "$drain vgpb vdd vdd" [expr {$MIR(w) * $fraction}] $MIR(l) $nf $col 0 $note
}
mirror M1 nb1 1 $MIR(nf) 0 "i_b into mb1, high threshold keeps vgpb\nwithin the ota output range at ff"
mirror M2 nb2 1 $MIR(nf) 1 "i_b into mb2"
mirror M3 vtn [expr {8.9 / 8}] 4 2 "8.9/8 i_b into the tail reference, which also\ntakes the i_b/8 of the steering string, so the\ntails run 10 % above 24 i_b for THD"
mirror M4 cas_gate [expr {1 / 4.0}] 1 3 "i_b/4"
mirror M7 ib_cm [expr {1 / 5.0}] 1 6 "10 uA out"
mirror M8 ib_pre [expr {2 / 5.0}] 2 7 "20 uA out"
mirror M9 sense $MIR(det) 1 8 "0.28 i_b against M20,\nsets the bias_ok threshold"
mim_at C1 "zero vdd" 25 25 $MIR(cc_mf) 9 0 "dominant pole of the bias loop, 7.6 pF"

# tail reference
fet_at M10 nfet_01v8 "vtn icm tail_drain tail_drain" 10.125 0.6 1 2 1 "input device replica (input pair density,\nbody at source) on the input common mode,\nso tail_drain is the tails' own drain voltage"
fet_at M11 nfet_01v8 "tail_drain vtn vss vss" 27 1.1 9 2 3 "tail reference, 3 um fingers as the tails,\n9/192 of a tail at 5/4 i_b, drain near 0.23 V"
fet_at M12 nfet_01v8 "cas_diode cas_diode vss vss" 3 0.6 1 3 3 "mb1 at a quarter, so cas_gate is\nvgs_in + i_b r for the cascodes\nM13, M15 and M31"

# ota bias outputs
fet_at M13 nfet_01v8 "ib_ota cas_gate ota_bias_drain vss" 1.2 0.3 1 11 1 "cascode, keeps the drain\nof M14 near tail_drain"
fet_at M14 nfet_01v8 "ota_bias_drain vtn vss vss" 4.5 1.1 1 11 2 "10 uA, the narrow-width\neffect included"
fet_at M15 nfet_01v8 "ib_ota_ref cas_gate ref_bias_drain vss" 1.2 0.3 1 12 1 ""
fet_at M16 nfet_01v8 "ref_bias_drain vtn vss vss" 4.5 1.1 1 12 2 ""

# vcd source
# vcd sits only 0.2 V below vdd at 1.62 V and 85 C, less than the vdsat of a source on vgpb, so
# the string takes i_b/8 through an nfet mirror into a wide lvt pair of its own
mirror M28 string_ref [expr {1 / 8.0}] 1 4 "i_b/8"
fet_at M29 nfet_01v8 "string_ref string_ref vss vss" 3 6 1 4 2 "long for matching"
fet_at M18 nfet_01v8 "string_bias string_ref vss vss" 3 6 1 5 2 "as M29"
fet_at M6 pfet_01v8_lvt "string_bias string_bias vdd vdd" 20 1 2 5 0 "lvt, near weak inversion for a small vdsat"
fet_at M5 pfet_01v8_lvt "vcd string_bias vdd vdd" 20 1 2 5 1 "as M6"

# vcas
fet_at M17 nfet_01v8 "vcas vcas steer vss" $MIR(cas_w) 0.5 1 4 1 "steering unit replica at i_b/8,\ntwice the width for the units' share\nbehind the bleed"

# bleed gate
# The diode takes the tail copy less a copy of the trim reference, so the bleed is 41 % of the tail
# at ss and -40 C, where a larger share starves the steering array on the signal's troughs, 47 % at
# tt and 51 % at ff and 85 C, where the stack needs the room. M31 is on cas_gate and not on icm, so
# the copy's drain, and with it the share, also falls a little when cold.
fet_at M30 nfet_01v8 "bleed_drain vtn vss vss" 6 1.1 2 13 3 "2/192 of a tail, same fingers"
fet_at M31 nfet_01v8 "vbl cas_gate bleed_drain bleed_drain" 2.7 0.6 1 13 2 "input device density, body at source as M10,\nholds the copy's drain near the tails' own"
fet_at M32 pfet_01v8_lvt "vbl vbl vdd vdd" 3 3 1 13 1 "one of a bleed's 64 fingers"
fet_at M33 pfet_01v8 "vbl rg vdd vdd" 2.8 2 1 14 1 "0.35 x the reference's own source"

# start-up and bias_ok
fet_at M19 pfet_01v8 "startup vss vdd vdd" 0.42 20 1 10 0 "about 0.3 uA"
fet_at M21 nfet_01v8 "startup nb1 vss vss" 2 0.5 1 10 1 "startup falls once mb1 conducts"
fet_at M23 nfet_01v8 "sense startup vss vss" 0.42 0.5 1 9 1 "holds sense low at zero current"
fet_at M20 nfet_01v8 "sense nb1 replica_source replica_source" 12 0.6 1 8 1 "one finger of mb2 with rb x 4, below\nthe final i_b it sinks more than M9 gives"
fet_at M24 pfet_01v8_lvt "ok_n sense vdd vdd" 0.84 0.35 1 9 2 "lvt, so that ok_n follows vdd early in\nthe ramp and bias_ok stays low"
fet_at M25 nfet_01v8 "ok_n sense vss vss" 0.42 0.15 1 9 3 ""
fet_at M26 pfet_01v8 "bias_ok ok_n vdd vdd" 1.68 0.15 1 10 2 ""
fet_at M27 nfet_01v8 "bias_ok ok_n vss vss" 0.84 0.15 1 10 3 ""
fet_at M22 nfet_01v8 "vgpb ok_n vss vss" 0.42 4 1 7 1 "pulls vgpb down with about 20 uA until\nbias_ok, the slow ota closes the last 20 %"

# resistor strings
set y [expr {4 * [lindex $grid 1] + 120}]
set y [resistor_string R cas_gate cas_diode 15 $y shift -note "level shift, i_b/4 x 15 units"]
set y [resistor_string R steer tail_drain $MIR(steer_units) $y steer -l $MIR(steer_l) -start 16 \
    -note "i_b/8 through this string holds the steering node about 0.25 V\nabove the pair sources, whatever their vgs"]
set y [resistor_string R vcd vcas $MIR(shift_units) $y cascode_shift -l $MIR(shift_l) -start 70 \
    -note "vcd sits i_b/8 x 3 units above vcas, so the\nsteering devices keep about 0.2 V across them"]
set y [resistor_string R vdd vocm 17 $y vocm_hi -l 30 -start 80 -note "vocm = 23/40 vdd, about 6 uA"]
set y [resistor_string R vocm vss 23 $y vocm_lo -l 30 -start 97]
set y [resistor_string R replica_source vss 6 $y replica -start 54 -note "4 x rb in units, for the bias_ok replica"]
set y [resistor_string RZ vgpb zero $MIR(rz) $y zero -note "zero of the bias loop near the nb2 pole"]
grid_close
grid_symbol [file join [file dirname [info script]] gulsa_bias.sym] $ports
