# writes gulsa_iref.sch: tclsh xschem/gulsa_iref.tcl
source [file join [file dirname [info script]] sch.tcl]
set ports {iref out ra out rb out rg in rib inout vdd inout vss inout}
grid_open [file join [file dirname [info script]] gulsa_iref.sch] $ports

# the branch mirror: W 8, L 2, two fingers
set mirror {8 2 2}
fet_at M1 pfet_01v8 "ra rg vdd vdd" {*}$mirror 0 0 "branch a, high threshold keeps rg\ninside the ota output range at ff"
fet_at M2 pfet_01v8 "rb rg vdd vdd" {*}$mirror 1 0 "branch b"
fet_at M3 pfet_01v8 "iref rg vdd vdd" {*}$mirror 2 0 "output, one branch current"
fet_at M4 pfet_01v8 "rib_gate rg vdd vdd" 2 2 1 3 0 "quarter branch"
mim_at C1 "rg vdd" 20 20 2 4 0 "dominant pole of the loop, 1.6 pF"
pnp_at Q1 pnp_05v5_W3p40L3p40 "node_a vss vss" 1 0 1 "one emitter"
pnp_at Q2 pnp_05v5_W3p40L3p40 "emitter_b vss vss" 8 1 1 "eight emitters"
fet_at M5 nfet_01v8 "rib_gate rib_gate vss vss" 1 2 1 3 1 ""
fet_at M6 nfet_01v8 "rib rib_gate vss vss" 4 2 1 3 2 "10 uA from the ota"
fet_at M7 pfet_01v8 "startup vss vdd vdd" 0.42 20 1 5 0 "about 0.3 uA"
fet_at M8 nfet_01v8 "startup node_a vss vss" 2 0.5 1 5 1 "startup falls once node_a\npasses about 0.45 V"
fet_at M9 nfet_01v8 "rg startup vss vss" 0.42 1 1 6 1 "pulls rg low at zero current"

set y [expr {3 * [lindex $grid 1] + 120}]
set y [resistor_string RA ra node_a 6 $y shift_a -per_row 20 \
    -note "both ota inputs sit 6 units above their nodes, which keeps rg within reach of the ota at ff"]
set y [resistor_string RB rb node_b 6 $y shift_b -per_row 20]
set y [resistor_string RC node_b emitter_b 11 $y r1 -per_row 20 -note "r1, 11 units"]
set y [resistor_string RD node_a vss 106 $y r2a -per_row 20 -note "r2 of node_a, 106 units"]
set y [resistor_string RE node_b vss 100 $y r2b -per_row 20 \
    -note "r2 of node_b, 100 units, short by 6 so that with both pnps off\nrb still sits below ra and the ota raises the current"]
grid_close
grid_symbol [file join [file dirname [info script]] gulsa_iref.sym] $ports
