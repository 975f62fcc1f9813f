# writes gulsa_steer.sch: tclsh xschem/gulsa_steer.tcl
source [file join [file dirname [info script]] sch.tcl]
sch_open [file join [file dirname [info script]] gulsa_steer.sch]
sch_ports ipin {b3 b2 b1 b0 vcas vcl}
sch_ports opin {gl3 gl2 gl1 gl0 gd3 gd2 gd1 gd0 gc3 gc2 gc1 gc0}
sch_ports iopin {vdd vss}
sch_text "written by gulsa_steer.tcl" -600 -500

# the drivers run from vcas and vcl, so an on gate sits exactly at its bias. The load cascodes
# of an off segment are switched off too, because an idle cascode stays on with its source
# floating at the output and adds its channel capacitance to the output node
foreach bit {0 1 2 3} {
    set weight [expr {1 << $bit}]
    set wn [expr {0.5 * $weight}]
    set wp [expr {1 * $weight}]
    sch_row "bit $bit"
    pfet MIP$bit pfet_01v8 "bn$bit b$bit vdd vdd" 1 0.15 1 "complement"
    nfet MIN$bit nfet_01v8 "bn$bit b$bit vss vss" 0.5 0.15 1 "complement"
    pfet MLP$bit pfet_01v8 "gl$bit bn$bit vcas vdd" $wp 0.15 1 "load gate high, scaled to its load"
    nfet MLN$bit nfet_01v8 "gl$bit bn$bit vss vss" $wn 0.15 1 "load gate low"
    pfet MDP$bit pfet_01v8 "gd$bit b$bit vcas vdd" $wp 0.15 1 "dump gate high"
    nfet MDN$bit nfet_01v8 "gd$bit b$bit vss vss" $wn 0.15 1 "dump gate low"
    pfet MCP$bit pfet_01v8 "gc$bit bn$bit vcl vdd" $wp 0.15 1 "load cascode gate high"
    nfet MCN$bit nfet_01v8 "gc$bit bn$bit vss vss" $wn 0.15 1 "load cascode gate low"
}
sch_close
sch_symbol [file join [file dirname [info script]] gulsa_steer.sym] {b3 in b2 in b1 in b0 in vcas in vcl in gl3 out gl2 out gl1 out gl0 out gd3 out gd2 out gd1 out gd0 out gc3 out gc2 out gc1 out gc0 out vdd inout vss inout}
