# schematic text for regular cells: every pin gets a net label, so no wires are drawn

set pins(nfet) {D {20 -30} G {-20 0} S {20 30} B {20 0}}
set pins(pfet) {D {20 30} G {-20 0} S {20 -30} B {20 0}}
set pins(res) {P {0 -30} M {0 30} B {-20 0}}
set pins(cap) {c0 {0 -30} c1 {0 30}}
set pins(diode) {d0 {0 30} d1 {0 -30}}
set pins(capa) {p {0 -30} m {0 30}}
set pins(pnp) {E {20 -30} B {-20 0} C {20 30}}

set fet_areas {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}

proc sch_open {file} {
    global sch_out sch_x sch_y sch_label
    set sch_out [open $file w]
    set sch_x 0
    set sch_y 0
    set sch_label 0
    unset -nocomplain ::sch_port_x
    puts $sch_out "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
}

proc sch_close {} {
    global sch_out
    close $sch_out
}

proc sch_text {text x y {size 0.2}} {
    global sch_out
    puts $sch_out "T {$text} $x $y 0 0 $size $size {}"
}

# a new row of devices, as a group with its label
proc sch_row {title} {
    global sch_x sch_y
    set sch_x 0
    incr sch_y 200
    sch_text $title -200 [expr {$sch_y - 80}]
}

proc sch_label {x y net {flip 0}} {
    global sch_out sch_label
    incr sch_label
    puts $sch_out "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$sch_label lab=$net}"
}

# kind is nfet, pfet, res, cap, diode or capa; nets follow the order of the kind's pins
proc sch_device {kind symbol attributes nets comment} {
    global sch_out sch_x sch_y pins fet_areas
    set x $sch_x
    set y $sch_y
    if {$kind in {nfet pfet}} {
        append attributes " mult=1 spiceprefix=X\n$fet_areas"
    }
    puts $sch_out "C {$symbol} $x $y 0 0 {$attributes}"
    foreach {pin offset} $pins($kind) net $nets {
        sch_label [expr {$x + [lindex $offset 0]}] [expr {$y + [lindex $offset 1]}] $net
    }
    sch_text $comment [expr {$x + 40}] [expr {$y + 40}]
    incr sch_x 400
}

proc sch_ports {kind names} {
    global sch_out sch_label sch_port_x
    if {![info exists sch_port_x]} {set sch_port_x -800}
    incr sch_port_x 150
    set y -400
    foreach name $names {
        incr sch_label
        puts $sch_out "C {devices/$kind.sym} $sch_port_x $y 0 0 {name=p$sch_label lab=$name}"
        incr y 20
    }
}

proc nfet {name model nets W L nf comment} {
    sch_device nfet sky130_fd_pr/$model.sym "name=$name W=$W L=$L nf=$nf model=$model" $nets $comment
}

proc pfet {name model nets W L nf comment} {
    sch_device pfet sky130_fd_pr/$model.sym "name=$name W=$W L=$L nf=$nf model=$model" $nets $comment
}

# one resistor unit of the whole design: res_high_po, 1.41 um wide, 4 um long
proc unit_resistor {name nets comment} {
    sch_device res sky130_fd_pr/res_high_po_1p41.sym "name=$name L=4 model=res_high_po_1p41 spiceprefix=X mult=1" $nets $comment
}

proc mim {name nets W L comment} {
    sch_device cap sky130_fd_pr/cap_mim_m3_1.sym "name=$name model=cap_mim_m3_1 W=$W L=$L MF=1 spiceprefix=X" $nets $comment
}

proc wire_load {name nets value} {
    sch_device capa devices/capa.sym "name=$name value=$value" $nets "wire estimate"
}

# the kit's p-well to deep n-well junction without its series resistance, from spice/pw2dn.spice
proc well_diode {name nets area perimeter comment} {
    sch_device diode gulsa_pw2dn.sym "name=$name area=$area perim=$perimeter spiceprefix=X" $nets $comment
}

# the symbol lists its pins in the schematic's port order, which xschem keeps for the .subckt line
proc sch_symbol {file ports} {
    set out [open $file w]
    set height [expr {20 * [llength $ports] + 20}]
    puts $out "v {xschem version=3.4.5 file_version=1.2}"
    puts $out "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    puts $out "T {@symname} -60 -6 0 0 0.3 0.3 {}"
    puts $out "T {@name} 135 -22 0 0 0.2 0.2 {}"
    puts $out "P 4 5 130 -10 -130 -10 -130 $height 130 $height 130 -10 {}"
    set y 10
    foreach {name direction} $ports {
        if {$direction eq "in"} {
            puts $out "B 5 -152.5 [expr {$y - 2.5}] -147.5 [expr {$y + 2.5}] {name=$name dir=in}"
            puts $out "L 4 -150 $y -130 $y {}"
            puts $out "T {$name} -125 [expr {$y - 4}] 0 0 0.2 0.2 {}"
        } else {
            puts $out "B 5 147.5 [expr {$y - 2.5}] 152.5 [expr {$y + 2.5}] {name=$name dir=$direction}"
            puts $out "L 4 130 $y 150 $y {}"
            puts $out "T {$name} 125 [expr {$y - 4}] 0 1 0.2 0.2 {}"
        }
        incr y 20
    }
    close $out
}

# Cells placed on a grid (gulsa_ota, gulsa_bias, gulsa_iref): each device at a column and row,
# its note to the right, its labels flipped except those left of it (gate, base, a resistor's
# body), the ports after the devices and the notes of the resistor strings last. Ports are given
# as for sch_symbol
set grid {480 260}

proc grid_open {file ports} {
    global grid_ports grid_notes
    sch_open $file
    set grid_ports $ports
    set grid_notes {}
}

proc grid_close {} {
    global sch_out grid_ports grid_notes
    set number 0
    foreach {name direction} $grid_ports {
        set symbol [dict get {in ipin out opin inout iopin} $direction]
        puts $sch_out "C {devices/$symbol.sym} -400 [expr {$number * 40}] 0 0 {name=p[incr number] lab=$name}"
    }
    foreach note $grid_notes {
        sch_text {*}$note
    }
    sch_close
}

# kind is nfet, pfet, res, cap or pnp; nets follow the order of the kind's pins; x and y absolute
proc grid_device {kind symbol attributes nets x y note} {
    global sch_out pins
    puts $sch_out "C {$symbol} $x $y 0 0 {$attributes}"
    if {$note ne ""} {
        sch_text $note [expr {$x + 130}] [expr {$y - 10}]
    }
    foreach {pin offset} $pins($kind) net $nets {
        lassign $offset dx dy
        sch_label [expr {$x + $dx}] [expr {$y + $dy}] $net [expr {$dx < 0 ? 0 : 1}]
    }
}

proc grid_at {col row} {
    global grid
    list [expr {$col * [lindex $grid 0]}] [expr {$row * [lindex $grid 1]}]
}

# an nfet or a pfet, told apart by the model's name
proc fet_at {name model nets W L nf col row note} {
    global fet_areas
    set kind [expr {[string match nfet* $model] ? "nfet" : "pfet"}]
    grid_device $kind sky130_fd_pr/$model.sym "name=$name W=[format %g $W] L=[format %g $L] nf=$nf mult=1 model=$model spiceprefix=X\n$fet_areas" $nets {*}[grid_at $col $row] $note
}

proc mim_at {name nets W L MF col row note} {
    grid_device cap sky130_fd_pr/cap_mim_m3_1.sym "name=$name model=cap_mim_m3_1 W=[format %g $W] L=[format %g $L] MF=$MF spiceprefix=X" $nets {*}[grid_at $col $row] $note
}

proc pnp_at {name model nets m col row note} {
    grid_device pnp sky130_fd_pr/pnp_05v5.sym "name=$name model=$model m=$m spiceprefix=X" $nets {*}[grid_at $col $row] $note
}

# n series resistor units from top to bottom, per_row of them a row from x = 0 on, with the
# substrate at vss; the inner nodes are net_1 to net_(n-1). Options -l (unit length, 4),
# -per_row (16), -start (number of the first unit, 1) and -note. Returns the y of the next string.
# Each unit is an instance of the width's own symbol, 1.41 um wide, because a bare res_high_po
# instance in the deck makes ngspice drop the kit's m=0.5 on the end capacitances of every unit
proc resistor_string {prefix top bottom n y net args} {
    global grid_notes
    set l 4
    set per_row 16
    set start 1
    set note ""
    foreach {option value} $args {
        if {$option ni {-l -per_row -start -note}} {
            error "resistor_string: unknown option $option"
        }
        set [string range $option 1 end] $value
    }
    set nets [list $top]
    for {set i 1} {$i < $n} {incr i} {
        lappend nets ${net}_$i
    }
    lappend nets $bottom
    if {$note ne ""} {
        lappend grid_notes [list $note -20 [expr {$y - 90}] 0.25]
    }
    for {set i 0} {$i < $n} {incr i} {
        grid_device res sky130_fd_pr/res_high_po_1p41.sym \
            "name=$prefix[expr {$start + $i}] L=[format %g $l] model=res_high_po_1p41 spiceprefix=X mult=1" \
            [list [lindex $nets $i] [lindex $nets $i+1] vss] \
            [expr {$i % $per_row * 140}] [expr {$y + $i / $per_row * 150}] ""
    }
    expr {$y + ($n + $per_row - 1) / $per_row * 150 + 160}
}

# the symbol as xschem's make_symbol (make_sym.awk of xschem 3.4.7) draws it from the schematic:
# inputs down the left, outputs and inouts down the right, each side in port order, so the
# pins, and with them the .subckt line, keep the port order
proc grid_symbol {file ports} {
    set out [open $file w]
    set inputs 0
    set outputs 0
    foreach {name direction} $ports {
        if {$direction eq "in"} {incr inputs} else {incr outputs}
    }
    set n [expr {max($inputs, $outputs, 1)}]
    set top [expr {-($n - 1) * 10}]
    set bottom [expr {$top + $n * 20 - 10}]
    puts $out "v {xschem version=3.4.7 file_version=1.2}"
    puts $out "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    puts $out "T {@symname} [format %g [expr {-4.5 * [string length [file rootname [file tail $file]].sch]}]] -6 0 0 0.3 0.3 {}"
    puts $out "T {@name} 135 [expr {$top - 22}] 0 0 0.2 0.2 {}"
    puts $out "P 4 5 130 [expr {$top - 10}] -130 [expr {$top - 10}] -130 $bottom 130 $bottom 130 [expr {$top - 10}] {}"
    set left $top
    set right $top
    foreach {name direction} $ports {
        if {$direction eq "in"} {
            puts $out "B 5 -152.5 [expr {$left - 2.5}] -147.5 [expr {$left + 2.5}] {name=$name dir=in}"
            puts $out "L 4 -150 $left -130 $left {}"
            puts $out "T {$name} -125 [expr {$left - 4}] 0 0 0.2 0.2 {}"
            incr left 20
        } else {
            puts $out "B 5 147.5 [expr {$right - 2.5}] 152.5 [expr {$right + 2.5}] {name=$name dir=$direction}"
            puts $out "L [expr {$direction eq "out" ? 4 : 7}] 130 $right 150 $right {}"
            puts $out "T {$name} 125 [expr {$right - 4}] 0 1 0.2 0.2 {}"
            incr right 20
        }
    }
    close $out
}
