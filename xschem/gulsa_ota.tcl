# writes gulsa_ota.sch: tclsh xschem/gulsa_ota.tcl
source [file join [file dirname [info script]] sch.tcl]
set ports {inp in inn in out out ibias in vdd inout vss inout}
grid_open [file join [file dirname [info script]] gulsa_ota.sch] $ports

# the ota's entries of the sizing table MIR, whose others are in gulsa_bias.tcl
array set MIR {ota_tail 2 in_w 10 in_l 2 ld_w 2 ld_l 4}

set lvt pfet_01v8_lvt
fet_at M1 $lvt "ibias ibias vdd vdd" 8 1 1 0 0 "tail reference, 10 uA"
fet_at M2 $lvt "tail ibias vdd vdd" $MIR(ota_tail) 1 1 1 0 "tail at a quarter of ibias,\nsets the gm behind both loop bandwidths"
fet_at M3 $lvt "mirror inp tail tail" $MIR(in_w) $MIR(in_l) 2 0 1 "weak inversion, so the tail keeps\nits headroom with inputs at 0.8 V"
fet_at M4 $lvt "out inn tail tail" $MIR(in_w) $MIR(in_l) 2 1 1 ""
fet_at M5 nfet_01v8 "mirror mirror vss vss" $MIR(ld_w) $MIR(ld_l) 1 0 2 "long for gain"
fet_at M6 nfet_01v8 "out mirror vss vss" $MIR(ld_w) $MIR(ld_l) 1 1 2 ""
grid_close
grid_symbol [file join [file dirname [info script]] gulsa_ota.sym] $ports
