# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gulsa_core.tcl

# device sizes as in the schematic: total width (um), length (um), fingers
set size(MI)   {240 0.6 64}
set size(MT)   {576 1.1 192}
set size(MSA)  {24 0.5 1}
set size(MCA)  {10 0.5 1}
set size(ML0)  {24 0.5 1}
set size(ML1)  {48 0.5 2}
set size(ML2)  {96 0.5 4}
set size(ML3)  {192 0.5 8}
set size(MCL0) {10 0.5 1}
set size(MCL1) {20 0.5 2}
set size(MCL2) {40 0.5 4}
set size(MCL3) {80 0.5 8}
set size(MD0)  {24 0.5 1}
set size(MD1)  {48 0.5 2}
set size(MD2)  {96 0.5 4}
set size(MD3)  {192 0.5 8}
set size(MCD0) {10 0.5 1}
set size(MCD1) {20 0.5 2}
set size(MCD2) {40 0.5 4}
set size(MCD3) {80 0.5 8}
set size(MP)   {440 1.08 24}
set size(MPC)  {240 0.5 24}
set size(MBL)  {192 3 64}
set size(MB1)  {12 0.6 1}
set size(MB2)  {48 0.6 4}
# res_high_po_1p41 units: length (um) and how many units RD has
set size(R)    4
set size(RD)   8

set root [file dirname [file dirname [file normalize [info script]]]]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set rhigh sky130_fd_pr__res_high_po_1p41

drc off
snap internal
load gulsa_core
box 0 0 0 0

# drawing helpers, in um on the 5 nm grid
proc grid {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# one cut between two metals, with the end enclosure on every side
proc via {lower x y} {
    switch $lower {
        1 {set cut via1; set half 0.16; set inner 0.13}
        2 {set cut via2; set half 0.25; set inner 0.14}
        3 {set cut via3; set half 0.25; set inner 0.16}
    }
    rect m$lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m[expr {$lower + 1}] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $cut [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
}

proc stack {from to x y} {
    for {set layer $from} {$layer < $to} {incr layer} {via $layer $x $y}
}

# a field of cuts over the overlap of two metals
proc vias {lower x1 y1 x2 y2} {
    set cut [lindex {- via1 via2 via3} $lower]
    set inset [lindex {0 0.09 0.1 0.1} $lower]
    rect m$lower $x1 $y1 $x2 $y2
    rect m[expr {$lower + 1}] $x1 $y1 $x2 $y2
    rect $cut [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

proc port {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name FreeSans 0.4 0 0 0 c $layer
}

# kit generator cell, placed with its origin at (x, y)
proc place {name model x y args} {
    global cells
    set key [list $model {*}$args]
    if {![info exists cells($key)]} {
        set params [sky130::${model}_defaults]
        foreach {key2 value} $args {dict set params $key2 $value}
        box 0 0 0 0
        magic::gencell sky130::$model $name {*}$params
        set cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cells($key) child 0 0
    identify $name
    select clear
}

# geometry of a guarded MOS unit with its gate contacts on top (topc 1, botc 0)
proc unit {model width length fingers} {
    set pitch [expr {$length + 0.29}]
    set ring [expr {[string match *pfet* $model] ? 0.74 : 0.715}]
    set pad [expr {[string match *pfet* $model] ? 0.205 : 0.16}]
    dict create model $model w $width l $length nf $fingers pitch $pitch \
        rx [expr {$fingers * $pitch / 2 + 0.655}] ry [expr {$width / 2 + $ring}] \
        bottom [expr {-$width / 2 - 0.155}] top [expr {$width / 2 - 0.155}] pad $pad
}

proc column {u x k} {
    expr {$x - [dict get $u nf] * [dict get $u pitch] / 2 + $k * [dict get $u pitch]}
}

proc place_unit {name u x y args} {
    place $name [dict get $u model] $x $y w [dict get $u w] l [dict get $u l] nf [dict get $u nf] \
        topc 1 botc 0 viagb 100 {*}$args
}

# sources (even columns) down to the ring's bottom metal
proc sources_to_ring {u x y} {
    for {set k 0} {$k <= [dict get $u nf]} {incr k 2} {
        set cx [column $u $x $k]
        rect m1 [expr {$cx - 0.115}] [expr {$y - [dict get $u ry]}] [expr {$cx + 0.115}] [expr {$y + [dict get $u bottom]}]
    }
}

# every column to the ring, for dummies
proc all_to_ring {u x y} {
    for {set k 0} {$k <= [dict get $u nf]} {incr k} {
        set cx [column $u $x $k]
        rect m1 [expr {$cx - 0.115}] [expr {$y - [dict get $u ry]}] [expr {$cx + 0.115}] [expr {$y + [dict get $u bottom]}]
    }
}

# odd columns (drains) to a metal 2 bar over the diffusion, from y1 to y2 above the centre
proc drains_to_bar {u x y y1 y2} {
    set first [column $u $x 1]
    set last [column $u $x [expr {[dict get $u nf] - 1}]]
    rect m2 [expr {$first - 0.16}] [expr {$y + $y1}] [expr {$last + 0.16}] [expr {$y + $y2}]
    for {set k 1} {$k <= [dict get $u nf]} {incr k 2} {
        via 1 [column $u $x $k] [expr {$y + ($y1 + $y2) / 2}]
    }
}

proc columns_to_bar {u x y parity y1 y2} {
    set first [column $u $x $parity]
    set fingers [dict get $u nf]
    set last [column $u $x [expr {$parity + 2 * (($fingers - $parity) / 2)}]]
    rect m2 [expr {$first - 0.16}] [expr {$y + $y1}] [expr {$last + 0.16}] [expr {$y + $y2}]
    for {set k $parity} {$k <= [dict get $u nf]} {incr k 2} {
        via 1 [column $u $x $k] [expr {$y + ($y1 + $y2) / 2}]
    }
}

# metal 1 bar over the gate contacts; returns its top
proc gate_bar {u x y} {
    set half [expr {max(0.145, [dict get $u l] / 2 - 0.02)}]
    set first [expr {[column $u $x 0] + [dict get $u pitch] / 2}]
    set last [expr {[column $u $x [dict get $u nf]] - [dict get $u pitch] / 2}]
    set y1 [expr {$y + [dict get $u top] + [dict get $u pad]}]
    rect m1 [expr {$first - $half}] $y1 [expr {$last + $half}] [expr {$y1 + 0.23}]
    expr {$y1 + 0.23}
}

# a tap strip of the given type with contacts along it
proc tap_strip {type x1 y1 x2 y2} {
    set contact [expr {$type eq "ptap" ? "psc" : "nsc"}]
    rect $type $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.06}] [expr {$x2 - 0.1}] [expr {$y2 - 0.06}]
    } else {
        rect $contact [expr {$x1 + 0.06}] [expr {$y1 + 0.1}] [expr {$x2 - 0.06}] [expr {$y2 - 0.1}]
    }
    rect li $x1 [expr {$y1 + 0.03}] $x2 [expr {$y2 - 0.03}]
}

proc tap_to_m1 {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# derived sizes
proc finger {device} {
    global size
    lassign $size($device) width length fingers
    list [expr {double($width) / $fingers}] $length $fingers
}

lassign [finger MI] wi li nfi
lassign [finger MT] wt lt nft
lassign [finger MP] wp lp nfp
lassign [finger MPC] wpc lpc nfpc
lassign [finger MB1] wb1 lb1 nfb1
lassign [finger MB2] wb2 lb2 nfb2
lassign [finger MBL] wbl lbl nfbl

# unit geometry
set upair [unit $nfet $wi $li [expr {$nfi / 4}]]
set udummy [unit $nfet $wi $li 2]
set uload [unit $pfet $wp $lp [expr {$nfp / 2}]]
set ucasc [unit $pfet_lvt $wpc $lpc [expr {$nfpc / 2}]]
set umb1 [unit $nfet $wb1 $lb1 $nfb1]
set umb2 [unit $nfet $wb2 $lb2 [expr {$nfb2 / 2}]]
set ubleed [unit $pfet_lvt $wbl $lbl [expr {$nfbl / 8}]]

# floorplan widths
# islands of p-well, each on its own source: a dummy at each end of the row
set inner 0.4
set island_gap 2.4
set islands {{d p} {n n} {p} {n} {p p} {n d}}
set widths {}
set total 0
foreach island $islands {
    set width 0
    foreach member $island {
        set u [expr {$member eq "d" ? $udummy : $upair}]
        set width [expr {$width + 2 * [dict get $u rx]}]
    }
    set width [expr {$width + $inner * ([llength $island] - 1)}]
    lappend widths $width
    set total [expr {$total + $width}]
}
set total [expr {$total + $island_gap * ([llength $islands] - 1)}]
set hole 0.6
set dnw_margin 1.5
set pair_extent [expr {$total / 2 + $hole + $dnw_margin + 0.4}]
set mb_width [expr {4 * [dict get $umb2 rx] + 2 * [dict get $umb1 rx] + 2 * $island_gap + 2 * ($hole + $dnw_margin + 0.4)}]
set load_half [expr {2 * (2 * [dict get $uload rx] + 0.6)}]

# tails
# eight rows of eight units, the order turned over from row to row
set tail_rows 8
set utail [unit $nfet $wt $lt [expr {$nft * 2 / (8 * $tail_rows)}]]
set gap 0.6
set pitch [expr {2 * [dict get $utail rx] + $gap}]
set tail_half [expr {4 * $pitch}]
set half [expr {max($tail_half + 4.5, $pair_extent)}]
set xvdd [expr {-$half - 2}]
set xvss [expr {max($half, $load_half + 8 + $mb_width) + 2}]
set yrow 0.0
set tails {}
set vtn_lines {}
for {set row 0} {$row < $tail_rows} {incr row} {
    set yvss $yrow
    rect m1 [expr {-$tail_half}] $yvss $xvss [expr {$yvss + 1.0}]
    lappend vss_lines [expr {$yvss + 0.5}]
    set ytail [expr {$yvss + 1.6 + [dict get $utail ry]}]
    set yvtn [expr {$ytail + [dict get $utail ry] + 0.5}]
    rect m1 [expr {-$tail_half}] $yvtn $tail_half [expr {$yvtn + 0.8}]
    lappend vtn_lines [expr {$yvtn + 0.4}]
    set rowsides [expr {$row % 2 ? {n p p n n p p n} : {p n n p p n n p}}]
    foreach side $rowsides index {0 1 2 3 4 5 6 7} {
        set x [expr {($index - 3.5) * $pitch}]
        place_unit MT$side$row$index $utail $x $ytail
        sources_to_ring $utail $x $ytail
        rect m1 [expr {$x - [dict get $utail rx] + 0.11}] [expr {$yvss + 0.5}] [expr {$x + [dict get $utail rx] - 0.11}] [expr {$ytail - [dict get $utail ry] + 0.2}]
        drains_to_bar $utail $x $ytail -1.1 0.8
        # the bar runs out to the risers of all eight rows, which the short units no longer span
        rect m2 [expr {$x - 3.75}] [expr {$ytail - 1.1}] [expr {$x + 3.75}] [expr {$ytail + 0.8}]
        set top [gate_bar $utail $x $ytail]
        rect m1 [expr {$x - 3.5}] [expr {$top - 0.2}] [expr {$x - 2.5}] [expr {$yvtn + 0.4}]
        set dx [expr {$x + ($row - ($tail_rows - 1) / 2.0) * 1.0}]
        stack 2 4 $dx [expr {$ytail - 0.15}]
        lappend tails [list $side $dx [expr {$ytail - 0.15}]]
    }
    set yrow [expr {$yvtn + 0.8 + 0.6}]
}
set vtn_x [expr {-$tail_half - 1.5}]
rect m2 [expr {$vtn_x - 0.4}] [lindex $vtn_lines 0] [expr {$vtn_x + 0.4}] [lindex $vtn_lines end]
foreach y $vtn_lines {
    rect m1 [expr {$vtn_x - 0.4}] [expr {$y - 0.4}] [expr {-$tail_half + 0.5}] [expr {$y + 0.4}]
    via 1 $vtn_x $y
}
port vtn m2 $vtn_x [lindex $vtn_lines 0]
set ystrap [expr {$yrow + 0.6}]
set low(p) [list $ystrap [expr {$ystrap + 2.5}]]
set low(n) [list [expr {$ystrap + 3.0}] [expr {$ystrap + 5.5}]]
foreach tail $tails {
    lassign $tail side dx dy
    lassign $low($side) y1 y2
    rect m4 [expr {$dx - 0.3}] [expr {$dy - 0.2}] [expr {$dx + 0.3}] $y2
    vias 3 [expr {$dx - 0.35}] $y1 [expr {$dx + 0.35}] $y2
}

# resistor array
# pin 1 of a drawn res_high_po is its top end; each unit is wired so that its top end
# is the schematic's first pin
set rpitch 1.89
set runits {dummy RL1 RL2 RL3 RL4}
for {set unit 0} {$unit < $size(RD)} {incr unit} {lappend runits RD$unit}
lappend runits RB1 RB2 RB3 dummy
set nr [llength $runits]
# the degeneration units centred under the pair
set rx0 [expr {-((5 + $size(RD) / 2.0 - 0.5) - ($nr - 1) / 2.0) * $rpitch}]
set rring [expr {$size(R) / 2 + 2.73}]
set yres [expr {[lindex $low(n) 1] + 0.6 + $rring}]
place RARRAY $rhigh $rx0 $yres l $size(R) nx $nr viagl 100 viagr 100
proc rx {index} {
    global rx0 rpitch nr
    expr {$rx0 + ($index - ($nr - 1) / 2.0) * $rpitch}
}
set padlow [expr {$size(R) / 2 - 0.055}]
set padhigh [expr {$size(R) / 2 + 2.05}]
set top1 [expr {$yres + $padlow}]
set top2 [expr {$yres + $padhigh}]
set bot1 [expr {$yres - $padhigh}]
set bot2 [expr {$yres - $padlow}]
set up(n) [list [expr {$yres + $rring + 0.6}] [expr {$yres + $rring + 3.1}]]
set up(p) [list [expr {$yres + $rring + 3.6}] [expr {$yres + $rring + 6.1}]]

# source straps, the lower ones for the tails, the upper ones for the pair out to its end units
set outer_unit [expr {$total / 2 - 2 * [dict get $udummy rx] - $inner - [dict get $upair rx]}]
set strap_half [expr {max($tail_half + 4.6, $outer_unit + 2.0)}]
foreach side {p n} {
    foreach strap [list $low($side) $up($side)] {
        rect m3 [expr {-$strap_half}] [lindex $strap 0] $strap_half [lindex $strap 1]
    }
}
port srcp m3 [expr {-$tail_half}] [expr {[lindex $up(p) 0] + 1.25}]
port srcn m3 [expr {-$tail_half}] [expr {[lindex $up(n) 0] + 1.25}]

# degeneration: the top ends on metal 2 and the bottom ends on metal 3 (srcn) or 4 (srcp)
# up to the upper straps, so the signal current never reaches the lower ones
set rd_first [lsearch $runits RD0]
set rd_last [lsearch $runits RD[expr {$size(RD) - 1}]]
foreach index [lsearch -all $runits RD*] {
    set x [rx $index]
    set unit [expr {$index - $rd_first}]
    if {$unit % 2} {set topnet p; set botnet n} else {set topnet n; set botnet p}
    vias 1 [expr {$x - 0.655}] $top1 [expr {$x + 0.655}] $top2
    rect m2 [expr {$x - 0.655}] $top1 [expr {$x + 0.655}] [lindex $up($topnet) 1]
    vias 2 [expr {$x - 0.655}] [lindex $up($topnet) 0] [expr {$x + 0.655}] [lindex $up($topnet) 1]
    vias 1 [expr {$x - 0.655}] $bot1 [expr {$x + 0.655}] $bot2
    vias 2 [expr {$x - 0.6}] $bot1 [expr {$x + 0.6}] $bot2
    if {$botnet eq "n"} {
        rect m3 [expr {$x - 0.6}] $bot1 [expr {$x + 0.6}] [lindex $up(n) 1]
    } else {
        vias 3 [expr {$x - 0.6}] $bot1 [expr {$x + 0.6}] $bot2
        rect m4 [expr {$x - 0.6}] $bot1 [expr {$x + 0.6}] [lindex $up(p) 1]
        vias 3 [expr {$x - 0.6}] [lindex $up(p) 0] [expr {$x + 0.6}] [lindex $up(p) 1]
    }
}

# lower straps to the upper ones near the straps' ends, on metal 4, clear of rb on its way right;
# only the tail current flows there
foreach end {-1 1} {
    foreach side {p n} offset {2.5 1.0} {
        set x [expr {$end * ($strap_half - $offset)}]
        rect m4 [expr {$x - 0.5}] [lindex $low($side) 0] [expr {$x + 0.5}] [lindex $up($side) 1]
        vias 3 [expr {$x - 0.5}] [lindex $low($side) 0] [expr {$x + 0.5}] [lindex $low($side) 1]
        vias 3 [expr {$x - 0.5}] [lindex $up($side) 0] [expr {$x + 0.5}] [lindex $up($side) 1]
    }
}

# an end of a unit to the side of its pad, on metal 1, between two units
proc pad_side {index end side} {
    global top1 top2 bot1 bot2
    set x [rx $index]
    if {$end eq "top"} {set y1 $top1; set y2 $top2} else {set y1 $bot1; set y2 $bot2}
    if {$side eq "right"} {
        rect m1 $x $y1 [expr {$x + 1.3}] $y2
    } else {
        rect m1 [expr {$x - 1.3}] $y1 $x $y2
    }
}

# a wire in the gap right of unit index, from the top pad of one unit to the bottom pad of the other
proc gap_wire {index} {
    global top1 top2 bot1 bot2
    set x [expr {[rx $index] + 0.945}]
    rect m1 [expr {$x - 0.15}] $bot1 [expr {$x + 0.15}] $top2
}

# loads: RL1 rlp/outp, RL2 cm/rlp, RL3 cm/rln, RL4 rln/outn (top/bottom)
set i1 [lsearch $runits RL1]
rect m1 [rx $i1] [expr {$top2 - 0.6}] [expr {[rx $i1] + 0.945}] $top2
rect m1 [expr {[rx [expr {$i1 + 1}]] - 0.945}] $bot1 [rx [expr {$i1 + 1}]] [expr {$bot1 + 0.6}]
gap_wire $i1
rect m1 [rx [expr {$i1 + 1}]] $top1 [rx [expr {$i1 + 2}]] $top2
port cm m1 [expr {[rx $i1] + 1.5 * $rpitch}] [expr {($top1 + $top2) / 2}]
rect m1 [expr {[rx [expr {$i1 + 3}]] - 0.945}] [expr {$top2 - 0.6}] [rx [expr {$i1 + 3}]] $top2
rect m1 [rx [expr {$i1 + 2}]] $bot1 [expr {[rx [expr {$i1 + 2}]] + 0.945}] [expr {$bot1 + 0.6}]
gap_wire [expr {$i1 + 2}]
set xoutp [rx $i1]
set xoutn [rx [expr {$i1 + 3}]]
set yout [expr {($bot1 + $bot2) / 2}]
stack 1 4 $xoutp $yout
stack 1 4 $xoutn $yout

# constant-gm resistor: RB1 rbm/rb, RB2 vss/rbm, RB3 rbm/vss (top/bottom)
set b1 [lsearch $runits RB1]
rect m1 [rx $b1] [expr {$top2 - 0.6}] [expr {[rx $b1] + 0.945}] $top2
rect m1 [expr {[rx [expr {$b1 + 1}]] - 0.945}] $bot1 [rx [expr {$b1 + 1}]] [expr {$bot1 + 0.6}]
gap_wire $b1
rect m1 [rx [expr {$b1 + 1}]] $bot1 [expr {[rx [expr {$b1 + 1}]] + 0.945}] [expr {$bot1 + 0.6}]
rect m1 [expr {[rx [expr {$b1 + 2}]] - 0.945}] [expr {$top2 - 0.6}] [rx [expr {$b1 + 2}]] $top2
gap_wire [expr {$b1 + 1}]
set xrb [rx $b1]
stack 1 4 $xrb $yout
# RB2's top and RB3's bottom to the dummy and the ring, which are vss
set last [expr {$nr - 1}]
via 1 [rx [expr {$b1 + 1}]] [expr {$top2 - 0.3}]
rect m2 [expr {[rx [expr {$b1 + 1}]] - 0.16}] [expr {$top2 - 0.46}] [expr {[rx $last] + 0.16}] [expr {$top2 - 0.14}]
via 1 [rx $last] [expr {$top2 - 0.3}]
rect m1 [rx [expr {$b1 + 2}]] $bot1 [rx $last] $bot2
foreach end {top bottom} {
    pad_side $last $end right
    pad_side 0 $end left
}
set ring_right [expr {[rx $last] + 1.355}]
rect m1 [expr {$ring_right - 0.23}] [expr {$yres - 0.5}] $xvss [expr {$yres + 0.5}]

# input pair in its deep n-well
set ry [dict get $upair ry]
set nwell_bottom [expr {[lindex $up(p) 1] + 1.0}]
set ypair [expr {$nwell_bottom + 0.4 + $dnw_margin + $hole + $ry}]
set hole_top [expr {$ypair + $ry + $hole}]
set dnw_top [expr {$hole_top + $dnw_margin}]
set dnw_left [expr {-$total / 2 - $hole - $dnw_margin}]
set dnw_right [expr {$total / 2 + $hole + $dnw_margin}]
rect dnwell $dnw_left [expr {$nwell_bottom + 0.4}] $dnw_right $dnw_top
rect nwell [expr {$dnw_left - 0.4}] $nwell_bottom [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]
set yinp [expr {$dnw_top + 0.4 + 0.8}]
set yinn [expr {$yinp + 1.3}]
set xin [expr {$dnw_right + 0.4}]
rect m2 [expr {-$xin}] $yinp $xin [expr {$yinp + 0.8}]
rect m2 [expr {-$xin}] $yinn $xin [expr {$yinn + 0.8}]
port inp m2 [expr {-$xin + 0.5}] [expr {$yinp + 0.4}]
port inn m2 [expr {-$xin + 0.5}] [expr {$yinn + 0.4}]

# well tie of the deep n-well ring, on its left side, to vdd
set tap_x [expr {$dnw_left + 0.2}]
tap_strip ntap $tap_x [expr {$nwell_bottom + 1.0}] [expr {$tap_x + 0.5}] [expr {$dnw_top - 0.6}]
tap_to_m1 [expr {$tap_x + 0.16}] [expr {$nwell_bottom + 1.2}] [expr {$tap_x + 0.34}] [expr {$dnw_top - 0.8}]

set x [expr {-$total / 2}]
set pairx(p) {}
set pairx(n) {}
set count 0
foreach island $islands width $widths {
    rect nwell [expr {$x - $hole}] [expr {$ypair - $ry - $hole}] [expr {$x + $width + $hole}] $hole_top
    box [grid [expr {$x - $hole}]]um [grid [expr {$ypair - $ry - $hole}]]um [grid [expr {$x + $width + $hole}]]um [grid $hole_top]um
    erase nwell
    set ux $x
    set previous {}
    foreach member $island {
        set u [expr {$member eq "d" ? $udummy : $upair}]
        set cx [expr {$ux + [dict get $u rx]}]
        set ringy [expr {$ypair - [dict get $u ry]}]
        if {$member eq "d"} {
            place_unit MDUM$count $u $cx $ypair viagt 100
            all_to_ring $u $cx $ypair
            set top [gate_bar $u $cx $ypair]
            rect m1 [expr {$cx - 0.3}] [expr {$top - 0.1}] [expr {$cx + 0.3}] [expr {$ypair + [dict get $u ry] - 0.1}]
        } else {
            place_unit MI$member$count $u $cx $ypair
            lappend pairx($member) $cx
            sources_to_ring $u $cx $ypair
            drains_to_bar $u $cx $ypair -0.555 0.245
            via 2 $cx [expr {$ypair - 0.155}]
            set top [gate_bar $u $cx $ypair]
            set gx [expr {$cx - 3.0}]
            set gy [expr {$member eq "p" ? $yinp : $yinn}]
            rect m1 [expr {$gx - 0.4}] [expr {$top - 0.2}] [expr {$gx + 0.4}] [expr {$gy + 0.8}]
            vias 1 [expr {$gx - 0.4}] $gy [expr {$gx + 0.4}] [expr {$gy + 0.8}]
            # source and well down to the strap, clear of the degeneration columns
            set sx [expr {abs($cx) < 12 ? $cx + ($cx < 0 ? -3.5 : 3.5) : $cx}]
            set sy [expr {$ringy - 1.4}]
            rect m1 [expr {$sx - 1.5}] $sy [expr {$sx + 1.5}] [expr {$ringy + 0.2}]
            vias 1 [expr {$sx - 1.5}] $sy [expr {$sx + 1.5}] [expr {$sy + 0.8}]
            lassign $up($member) y1 y2
            rect m2 [expr {$sx - 1.5}] $y1 [expr {$sx + 1.5}] [expr {$sy + 0.8}]
            vias 2 [expr {$sx - 1.5}] $y1 [expr {$sx + 1.5}] $y2
        }
        # the rings of one island on one metal
        if {$previous ne ""} {
            rect m1 $previous [expr {$ringy - 0.03}] [expr {$ux + 0.2}] [expr {$ringy + 0.2}]
        }
        set previous [expr {$cx + [dict get $u rx] - 0.2}]
        set ux [expr {$cx + [dict get $u rx] + $inner}]
        incr count
    }
    set x [expr {$x + $width + $island_gap}]
}
set pair_half [expr {$total / 2}]

# bleeds
# four rows of four units in one n-well, the order p n n p mirrored about the middle rows. The
# n-well keeps 4.5 um from the pair's deep n-well
set bpitch [expr {2 * [dict get $ubleed rx] + 0.6}]
set bleed_half [expr {2 * $bpitch}]
set ynwb [expr {$dnw_top + 4.6}]
set yrow [expr {$ynwb + 0.6}]
set vbl_x [expr {-$bleed_half - 1.5}]
set vbl_lines {}
set bleed_vdd {}
set bleed_risers {}
set taken {}
foreach rowsides {{p n n p} {n p p n} {n p p n} {p n n p}} row {0 1 2 3} {
    rect m1 [expr {$xvdd - 1}] $yrow [expr {$bleed_half + 1}] [expr {$yrow + 0.7}]
    lappend bleed_vdd [expr {$yrow + 0.35}]
    set ybl [expr {$yrow + 0.7 + 0.3 + [dict get $ubleed ry]}]
    set yvbl [expr {$ybl + [dict get $ubleed ry] + 0.4}]
    rect m1 [expr {$vbl_x - 0.4}] $yvbl [expr {$bleed_half + 1}] [expr {$yvbl + 0.6}]
    via 1 $vbl_x [expr {$yvbl + 0.3}]
    lappend vbl_lines [expr {$yvbl + 0.3}]
    foreach side $rowsides index {0 1 2 3} {
        set x [expr {($index - 1.5) * $bpitch}]
        place_unit MBL$side$row$index $ubleed $x $ybl
        sources_to_ring $ubleed $x $ybl
        rect m1 [expr {$x - [dict get $ubleed rx] + 0.11}] $yrow [expr {$x + [dict get $ubleed rx] - 0.11}] [expr {$ybl - [dict get $ubleed ry] + 0.2}]
        drains_to_bar $ubleed $x $ybl -0.555 0.245
        set top [gate_bar $ubleed $x $ybl]
        rect m1 [expr {$x - 0.5}] [expr {$top - 0.2}] [expr {$x + 0.5}] [expr {$yvbl + 0.3}]
        # each row of a column rises at its own x, so the risers pass the units above; the first
        # step from the nominal place that clears the pair's risers and the bleed risers below is taken
        set xr {}
        foreach step {0 1.5 -1.5 3 -3 4.5 -4.5} {
            set candidate [expr {$x + ($row - 1.5) * 6.0 + $step}]
            set clear 1
            foreach xp [concat $pairx(p) $pairx(n) $taken] {
                if {abs($candidate - $xp) < 1.3} {set clear 0}
            }
            if {$clear} {set xr $candidate; break}
        }
        if {$xr eq ""} {error "no clear place for the bleed riser of MBL$side$row$index"}
        lappend taken $xr
        vias 2 [expr {$xr - 0.4}] [expr {$ybl - 0.555}] [expr {$xr + 0.4}] [expr {$ybl + 0.245}]
        lappend bleed_risers [list $side $xr [expr {$ybl - 0.555}]]
    }
    set yrow [expr {$yvbl + 0.6 + 1.5}]
}
set ynwb_top [expr {$yvbl + 1.0}]
rect nwell [expr {-$bleed_half - 0.5}] $ynwb [expr {$bleed_half + 0.5}] $ynwb_top
rect m2 [expr {$vbl_x - 0.4}] [lindex $vbl_lines 0] [expr {$vbl_x + 0.4}] [lindex $vbl_lines end]
port vbl m2 $vbl_x [lindex $vbl_lines 0]

# steering
# one or two fingers a column: each switch with its cascode above it. The load columns fill the middle
# and the dump columns the ends, so the output tracks span only the load columns
set ybus [expr {$ynwb_top + 1.0}]
set buses {gd3 gd2 gd1 gd0 gl3 gl2 gl1 gl0 vcas}
foreach bus $buses index {0 1 2 3 4 5 6 7 8} {
    set busy($bus) [expr {$ybus + $index * 1.0}]
}
set units {}
foreach pair {{MSA MCA vcas vcl out} {ML0 MCL0 gl0 gc0 out} {ML1 MCL1 gl1 gc1 out} {ML2 MCL2 gl2 gc2 out}
              {ML3 MCL3 gl3 gc3 out} {MD0 MCD0 gd0 vcl vdd} {MD1 MCD1 gd1 vcl vdd} {MD2 MCD2 gd2 vcl vdd}
              {MD3 MCD3 gd3 vcl vdd}} {
    lassign $pair switch cascode gate cgate drain
    lassign [finger $switch] ws ls nfs
    lassign [finger $cascode] wc lc nfc
    # fingers in pairs that share their drain, as the schematic's junction areas assume
    set group [expr {$nfs > 1 ? 2 : 1}]
    for {set k 0} {$k < $nfs} {incr k $group} {
        lappend units [list $switch $cascode $k $ws $ls $wc $lc $gate $cgate $drain $nfs $group]
    }
}
# from the middle out, the two sides of one group mirrored, p on the left every other time
set colpitch 1.5
set left 0.0
set right 0.0
set order 0
set steer {}
foreach unit $units {
    lassign $unit switch cascode k ws ls wc lc gate cgate drain nfs group
    set width [expr {$group * $colpitch}]
    set sides [expr {$order % 2 ? {n p} : {p n}}]
    foreach side $sides x [list [expr {$left - $width / 2}] [expr {$right + $width / 2}]] {
        lappend steer [list $switch$side$k $cascode$side$k $ws $ls $wc $lc $gate $cgate $side $drain $switch$side $nfs $group $x]
    }
    set left [expr {$left - $width}]
    set right [expr {$right + $width}]
    incr order
}
set steer_half $right
set bus_left [expr {min(-$steer_half, -$pair_half) - 3}]
foreach bus $buses {
    rect m2 $bus_left $busy($bus) [expr {$steer_half + 1}] [expr {$busy($bus) + 0.5}]
    port $bus m2 [expr {$bus_left + 0.5}] [expr {$busy($bus) + 0.25}]
}
set ytap1 [expr {$busy(vcas) + 0.5 + 0.6}]
tap_strip ptap [expr {-$steer_half - 1}] $ytap1 [expr {$steer_half + 1}] [expr {$ytap1 + 0.4}]
set ysw [expr {$ytap1 + 0.4 + 0.8}]
set topmax 0
set load_left 1e9
set load_right -1e9
foreach col $steer {
    set topmax [expr {max($topmax, $ysw + [lindex $col 2])}]
    set x [lindex $col 13]
    if {[lindex $col 9] eq "out"} {
        set load_left [expr {min($load_left, $x - 0.5)}]
        set load_right [expr {max($load_right, $x + 0.5)}]
    }
}
set yjog [expr {$topmax + 0.5}]
tap_strip ptap [expr {-$steer_half - 1}] [expr {$topmax + 0.3}] [expr {$steer_half + 1}] [expr {$topmax + 0.7}]
set ycas [expr {$topmax + 1.0}]

# tracks: pair drains low over the switches, outputs and vdd over the cascodes
set wcas [lindex [finger MCA] 0]
set track(snp) [list [expr {$ysw + 0.3}] [expr {$ysw + 1.0}]]
set track(snn) [list [expr {$ysw + 2.2}] [expr {$ysw + 2.9}]]
set track(outn) [list [expr {$ycas + 1.0}] [expr {$ycas + 1.5}]]
set track(vdd) [list [expr {$ycas + $wcas / 2 - 0.4}] [expr {$ycas + $wcas / 2 + 0.4}]]
set track(outp) [list [expr {$ycas + $wcas - 1.5}] [expr {$ycas + $wcas - 1.0}]]
set track_left [expr {min(-$steer_half, -$pair_half) - 1}]
set track_right [expr {max($steer_half, $pair_half) + 1}]
foreach name {snp snn} {
    rect m2 $track_left [lindex $track($name) 0] $track_right [lindex $track($name) 1]
}
rect m2 [expr {$xvdd - 1}] [lindex $track(vdd) 0] [expr {$steer_half + 1}] [lindex $track(vdd) 1]
foreach name {outp outn} {
    rect m2 [expr {$load_left - 0.5}] [lindex $track($name) 0] [expr {$load_right + 0.5}] [lindex $track($name) 1]
}
set castop 0
foreach col $steer {
    set castop [expr {max($castop, $ycas + [lindex $col 4])}]
}
set cbuses {vcl gc0 gc1 gc2 gc3}
foreach bus $cbuses index {0 1 2 3 4} {
    set busy($bus) [expr {$castop + 1.0 + $index * 1.0}]
    rect m2 $bus_left $busy($bus) [expr {$steer_half + 1}] [expr {$busy($bus) + 0.5}]
    port $bus m2 [expr {$bus_left + 0.5}] [expr {$busy($bus) + 0.25}]
}
set ytap3 [expr {$busy(gc3) + 0.5 + 0.6}]
tap_strip ptap [expr {-$steer_half - 1}] $ytap3 [expr {$steer_half + 1}] [expr {$ytap3 + 0.4}]

# the finger groups of one switch share their drain on a metal 2 track over the switch diffusion
set wsmin 1e9
foreach col $steer {
    set wsmin [expr {min($wsmin, [lindex $col 2])}]
}
set slots {}
for {set y [expr {[lindex $track(snn) 1] + 0.4}]} {$y + 0.4 <= $ysw + $wsmin - 0.3} {set y [expr {$y + 0.7}]} {
    lappend slots $y
}
foreach col $steer {
    set mid [lindex $col 10]
    if {[lindex $col 11] > [lindex $col 12] && ![info exists slot($mid)]} {
        if {![llength $slots]} {error "no room for the drain track of $mid"}
        set slot($mid) [lindex $slots 0]
        set slots [lrange $slots 1 end]
    }
}

# metal 1 covers a contact only where a track takes it off, so the columns do not couple
# along their whole length. The percentages are of the contact length
proc cover {width from to} {
    expr {int(ceil(100.0 * ($to - $from + 0.3) / $width))}
}

foreach col $steer {
    lassign $col sname cname ws ls wc lc gate cgate side drain mid fingers group x
    set ps [expr {$ls + 0.29}]
    set pc [expr {$lc + 0.29}]

    # switch: gate contacts below, diffusion from ysw up, sources on the even columns
    set source +[cover $ws $ysw [lindex $track(sn$side) 1]]
    place $sname $nfet $x [expr {$ysw + $ws / 2 - 0.155}] w $ws l $ls nf $group guard 0 topc 0 botc 1 viadrn $source
    set pady [expr {$ysw - 0.39}]
    set reach [expr {($group - 1) * $ps / 2 + 0.23}]
    rect m1 [expr {$x - $reach}] $pady [expr {$x + $reach}] [expr {$pady + 0.23}]
    rect m1 [expr {$x - 0.2}] [expr {$busy($gate) + 0.1}] [expr {$x + 0.2}] [expr {$pady + 0.23}]
    via 1 $x [expr {$busy($gate) + 0.25}]
    set ysn [expr {([lindex $track(sn$side) 0] + [lindex $track(sn$side) 1]) / 2}]
    for {set k 0} {$k <= $group} {incr k 2} {
        via 1 [expr {$x + ($k - $group / 2.0) * $ps}] $ysn
    }

    # switch drain up to the cascode sources
    set xd [expr {$x + (1 - $group / 2.0) * $ps}]
    set sources {}
    for {set k 0} {$k <= $group} {incr k 2} {
        lappend sources [expr {$x + ($k - $group / 2.0) * $pc}]
    }
    set xs1 [expr {min($xd, [lindex $sources 0])}]
    set xs2 [expr {max($xd, [lindex $sources end])}]
    rect m1 [expr {$xd - 0.115}] [expr {$ysw + $ws}] [expr {$xd + 0.115}] [expr {$yjog + 0.15}]
    rect m1 [expr {$xs1 - 0.115}] [expr {$yjog - 0.15}] [expr {$xs2 + 0.115}] [expr {$yjog + 0.15}]
    foreach xs $sources {
        rect m1 [expr {$xs - 0.115}] [expr {$yjog - 0.15}] [expr {$xs + 0.115}] [expr {$ycas + 0.5}]
    }

    # cascode: gate contacts above, diffusion from ycas up, drains on the odd columns
    set net [expr {$drain eq "vdd" ? "vdd" : "out$side"}]
    lassign $track($net) y1 y2
    if {$net eq "outn"} {
        set drain_cover +[cover $wc $ycas $y2]
    } elseif {$net eq "outp"} {
        set drain_cover -[cover $wc $y1 [expr {$ycas + $wc}]]
    } else {
        set drain_cover [expr {2 * [cover $wc [expr {$ycas + $wc / 2}] $y2]}]
    }
    place $cname $nfet_lvt $x [expr {$ycas + $wc / 2 + 0.155}] w $wc l $lc nf $group guard 0 topc 1 botc 0 \
        viadrn +[cover $wc $ycas [expr {$ycas + 0.4}]] viasrc $drain_cover
    set reach [expr {($group - 1) * $pc / 2 + 0.23}]
    rect m1 [expr {$x - $reach}] [expr {$ycas + $wc + 0.16}] [expr {$x + $reach}] [expr {$ycas + $wc + 0.39}]
    rect m1 [expr {$x - 0.2}] [expr {$ycas + $wc + 0.16}] [expr {$x + 0.2}] [expr {$busy($cgate) + 0.4}]
    via 1 $x [expr {$busy($cgate) + 0.25}]
    via 1 [expr {$x + (1 - $group / 2.0) * $pc}] [expr {($y1 + $y2) / 2}]
    if {[info exists slot($mid)]} {
        via 1 $xd [expr {$slot($mid) + 0.2}]
        lappend span($mid) $xd
    }
}

foreach mid [array names slot] {
    set y $slot($mid)
    rect m2 [expr {[tcl::mathfunc::min {*}$span($mid)] - 0.16}] $y [expr {[tcl::mathfunc::max {*}$span($mid)] + 0.16}] [expr {$y + 0.4}]
}

# pair drains up to the switch sources
foreach side {p n} {
    foreach cx $pairx($side) {
        lassign $track(sn$side) y1 y2
        rect m3 [expr {$cx - 0.5}] [expr {$ypair - 0.355}] [expr {$cx + 0.5}] $y2
        vias 2 [expr {$cx - 0.5}] $y1 [expr {$cx + 0.5}] $y2
    }
}

# bleed drains up to the same tracks
foreach riser $bleed_risers {
    lassign $riser side xr y
    lassign $track(sn$side) y1 y2
    rect m3 [expr {$xr - 0.4}] $y [expr {$xr + 0.4}] $y2
    vias 2 [expr {$xr - 0.4}] $y1 [expr {$xr + 0.4}] $y2
}

# PMOS loads and cascodes
# each unit has its own bars, and the p units at the ends are joined on metal 2 between the rows
set order2 {p n n p}
set ynw [expr {$ytap3 + 0.4 + 1.5}]
set yvddc [expr {$ynw + 0.6}]
rect m1 [expr {$xvdd - 1}] $yvddc [expr {4 * [dict get $ucasc rx] + 1}] [expr {$yvddc + 0.7}]
set ycasc [expr {$yvddc + 0.7 + 0.3 + [dict get $ucasc ry]}]
set cpitch [expr {2 * [dict get $ucasc rx] + 0.6}]
set casc_half [expr {2 * $cpitch}]
set cbottom [expr {$ycasc + [dict get $ucasc bottom]}]
set ctop [expr {$ycasc + [dict get $ucasc top]}]
set cbar(out) [list [expr {$cbottom + 0.4}] [expr {$cbottom + 0.9}]]
set cmid [expr {($cbottom + $ctop) / 2}]
set cbar(x) [list [expr {$cmid - 0.25}] [expr {$cmid + 0.25}]]
set yvcp [expr {$ycasc + [dict get $ucasc ry] + 0.4}]
rect m1 [expr {-$casc_half - 1}] $yvcp [expr {$casc_half + 1}] [expr {$yvcp + 0.6}]
port vcp m1 [expr {-$casc_half - 0.5}] [expr {$yvcp + 0.3}]
set wcasc [dict get $ucasc w]
foreach side $order2 index {0 1 2 3} {
    set x [expr {($index - 1.5) * $cpitch}]
    set casc_x($index) $x
    place_unit MPC$side$index $ucasc $x $ycasc viasrc +[cover $wcasc $cbottom [lindex $cbar(out) 1]] viadrn 30
    rect m1 [expr {$x - [dict get $ucasc rx] + 0.11}] $yvddc [expr {$x + [dict get $ucasc rx] - 0.11}] [expr {$ycasc - [dict get $ucasc ry] + 0.2}]
    columns_to_bar $ucasc $x $ycasc 0 {*}[lmap y $cbar(x) {expr {$y - $ycasc}}]
    columns_to_bar $ucasc $x $ycasc 1 {*}[lmap y $cbar(out) {expr {$y - $ycasc}}]
    set top [gate_bar $ucasc $x $ycasc]
    rect m1 [expr {$x - 0.5}] [expr {$top - 0.2}] [expr {$x + 0.5}] [expr {$yvcp + 0.3}]
}

set yvddl [expr {$yvcp + 0.6 + 1.5}]
set lpitch [expr {2 * [dict get $uload rx] + 0.6}]
rect m1 [expr {$xvdd - 1}] $yvddl [expr {$load_half + 8}] [expr {$yvddl + 0.7}]
set yload [expr {$yvddl + 0.7 + 0.3 + [dict get $uload ry]}]
set lbottom [expr {$yload + [dict get $uload bottom]}]
set lbar [list [expr {$lbottom + 0.4}] [expr {$lbottom + 0.9}]]
set yvgp [expr {$yload + [dict get $uload ry] + 0.4}]
rect m1 [expr {-$load_half - 1}] $yvgp [expr {$load_half + 1}] [expr {$yvgp + 0.6}]
port vgp m1 [expr {-$load_half - 0.5}] [expr {$yvgp + 0.3}]
set wload [dict get $uload w]
foreach side $order2 index {0 1 2 3} {
    set x [expr {($index - 1.5) * $lpitch}]
    set load_x($index) $x
    place_unit MP$side$index $uload $x $yload viasrc +[cover $wload $lbottom [lindex $lbar 1]]
    sources_to_ring $uload $x $yload
    rect m1 [expr {$x - [dict get $uload rx] + 0.11}] $yvddl [expr {$x + [dict get $uload rx] - 0.11}] [expr {$yload - [dict get $uload ry] + 0.2}]
    columns_to_bar $uload $x $yload 1 {*}[lmap y $lbar {expr {$y - $yload}}]
    set top [gate_bar $uload $x $yload]
    rect m1 [expr {$x - 0.5}] [expr {$top - 0.2}] [expr {$x + 0.5}] [expr {$yvgp + 0.3}]
}
rect nwell [expr {-$load_half - 0.5}] $ynw [expr {$load_half + 0.5}] [expr {$yvgp + 1.0}]

# cascode sources up to the load drains, one riser a unit where the two units overlap
set yjoin [expr {$yvcp + 0.6 + 0.75}]
foreach index {0 1 2 3} {
    set x1 [expr {max($casc_x($index) - [dict get $ucasc rx], $load_x($index) - [dict get $uload rx])}]
    set x2 [expr {min($casc_x($index) + [dict get $ucasc rx], $load_x($index) + [dict get $uload rx])}]
    set x [expr {($x1 + $x2) / 2}]
    set xrise($index) $x
    rect m3 [expr {$x - 0.4}] [lindex $cbar(x) 0] [expr {$x + 0.4}] [lindex $lbar 1]
    vias 2 [expr {$x - 0.4}] [lindex $cbar(x) 0] [expr {$x + 0.4}] [lindex $cbar(x) 1]
    vias 2 [expr {$x - 0.4}] [lindex $lbar 0] [expr {$x + 0.4}] [lindex $lbar 1]
}
rect m2 [expr {$xrise(0) - 0.25}] [expr {$yjoin - 0.25}] [expr {$xrise(3) + 0.25}] [expr {$yjoin + 0.25}]
foreach index {0 3} {
    via 2 $xrise($index) $yjoin
}
foreach bar [list $cbar(x) $lbar] {
    rect m2 [expr {$xrise(1) - 0.4}] [lindex $bar 0] [expr {$xrise(2) + 0.4}] [lindex $bar 1]
}

# outputs: each cascode unit straight down to its track, and the load resistor up to it
foreach index {0 1 2 3} side $order2 {
    set x $casc_x($index)
    lassign $track(out$side) y1 y2
    rect m3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [lindex $cbar(out) 1]
    vias 2 [expr {$x - 0.3}] [lindex $cbar(out) 0] [expr {$x + 0.3}] [lindex $cbar(out) 1]
    vias 2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}
foreach side {p n} x [list $xoutp $xoutn] {
    lassign $track(out$side) y1 y2
    rect m4 [expr {$x - 0.25}] [expr {$yout - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.05}]
    stack 2 4 $x [expr {($y1 + $y2) / 2}]
    port out$side m4 $x [expr {$y1 - 2.0}]
}

# constant-gm pair in its deep n-well
# MB2 in two halves on rb, MB1 between them on vss, each in its own p-well
set mbx0 [expr {$load_half + 8}]
set mb_islands [list [list MB2a $umb2 rb] [list MB1 $umb1 vss] [list MB2b $umb2 rb]]
set width 0
foreach island $mb_islands {
    set width [expr {$width + 2 * [dict get [lindex $island 1] rx]}]
}
set width [expr {$width + 2 * $island_gap}]
set mb_left [expr {$mbx0 + $dnw_margin + 0.4 + $hole}]
set ymb $yload
set mbry [dict get $umb2 ry]
set mb_dnw [list [expr {$mb_left - $hole - $dnw_margin}] [expr {$ymb - $mbry - $hole - $dnw_margin}] \
                 [expr {$mb_left + $width + $hole + $dnw_margin}] [expr {$ymb + $mbry + $hole + $dnw_margin}]]
lassign $mb_dnw d1 d2 d3 d4
rect dnwell $d1 $d2 $d3 $d4
rect nwell [expr {$d1 - 0.4}] [expr {$d2 - 0.4}] [expr {$d3 + 0.4}] [expr {$d4 + 0.4}]
tap_strip ntap [expr {$d1 + 0.2}] [expr {$d2 + 0.4}] [expr {$d1 + 0.7}] [expr {$d4 - 0.4}]
tap_to_m1 [expr {$d1 + 0.36}] [expr {$d2 + 0.6}] [expr {$d1 + 0.54}] [expr {$d4 - 0.6}]
rect m1 [expr {$d1 - 1}] $yvddl [expr {$d1 + 0.7}] [expr {$yvddl + 0.7}]
rect m1 [expr {$d1 + 0.2}] $yvddl [expr {$d1 + 0.7}] [expr {$d2 + 0.8}]
set ynb1 [expr {$d4 + 0.4 + 0.8}]
set ynb2 [expr {$ynb1 + 1.3}]
set yrb [expr {$d2 - 0.4 - 1.6}]
set yvssmb [expr {$yrb - 1.3}]
rect m2 [expr {$d1}] $ynb1 [expr {$d3}] [expr {$ynb1 + 0.8}]
rect m3 [expr {$d1}] $ynb2 [expr {$d3}] [expr {$ynb2 + 0.8}]
rect m1 [expr {$d1 + 1.0}] $yrb [expr {$d3}] [expr {$yrb + 0.8}]
rect m2 [expr {$d1}] $yvssmb $xvss [expr {$yvssmb + 0.8}]
port nb1 m2 [expr {$d1 + 0.5}] [expr {$ynb1 + 0.4}]
port nb2 m3 [expr {$d1 + 0.5}] [expr {$ynb2 + 0.4}]
port rb m1 [expr {$d3 - 0.5}] [expr {$yrb + 0.4}]
set x $mb_left
foreach island $mb_islands {
    lassign $island name u well
    set rxu [dict get $u rx]
    set ryu [dict get $u ry]
    set cx [expr {$x + $rxu}]
    rect nwell [expr {$x - $hole}] [expr {$ymb - $ryu - $hole}] [expr {$x + 2 * $rxu + $hole}] [expr {$ymb + $ryu + $hole}]
    box [grid [expr {$x - $hole}]]um [grid [expr {$ymb - $ryu - $hole}]]um [grid [expr {$x + 2 * $rxu + $hole}]]um [grid [expr {$ymb + $ryu + $hole}]]um
    erase nwell
    place_unit $name $u $cx $ymb
    sources_to_ring $u $cx $ymb
    set top [gate_bar $u $cx $ymb]
    set gx [expr {$cx - $rxu + 0.7}]
    rect m1 [expr {$gx - 0.3}] [expr {$top - 0.2}] [expr {$gx + 0.3}] [expr {$ynb1 + 0.8}]
    vias 1 [expr {$gx - 0.3}] $ynb1 [expr {$gx + 0.3}] [expr {$ynb1 + 0.8}]
    set dx [column $u $cx 1]
    via 1 $dx [expr {$ymb - 0.155}]
    if {$well eq "rb"} {
        rect m2 [expr {$dx - 0.3}] [expr {$ymb - 0.555}] [expr {$dx + 0.3}] [expr {$ymb + 0.245}]
        via 2 $dx [expr {$ymb - 0.155}]
        rect m3 [expr {$dx - 0.3}] [expr {$ymb - 0.355}] [expr {$dx + 0.3}] [expr {$ynb2 + 0.8}]
        rect m1 [expr {$cx - $rxu + 0.11}] $yrb [expr {$cx + $rxu - 0.11}] [expr {$ymb - $ryu + 0.2}]
    } else {
        rect m2 [expr {$dx - 0.2}] [expr {$ymb - 0.355}] [expr {$dx + 0.2}] [expr {$ynb1 + 0.8}]
        rect m1 [expr {$cx - $rxu + 0.11}] [expr {$yrb + 1.2}] [expr {$cx + $rxu - 0.11}] [expr {$ymb - $ryu + 0.2}]
        vias 1 [expr {$cx - $rxu + 0.11}] [expr {$yrb + 1.2}] [expr {$cx + $rxu - 0.11}] [expr {$yrb + 1.7}]
        rect m2 [expr {$cx - 0.4}] $yvssmb [expr {$cx + 0.4}] [expr {$yrb + 1.7}]
    }
    set x [expr {$x + 2 * $rxu + $island_gap}]
}

# rb from RB1 to MB2, up beside the steering array to keep it clear of the outputs
set xrise_rb [expr {$steer_half + 1.5}]
stack 1 4 [expr {$d1 + 1.5}] [expr {$yrb + 0.4}]
rect m4 [expr {$xrb - 0.5}] [expr {$yout - 0.5}] [expr {$xrise_rb + 0.5}] [expr {$yout + 0.5}]
rect m4 [expr {$xrise_rb - 0.5}] [expr {$yout - 0.5}] [expr {$xrise_rb + 0.5}] [expr {$yrb + 0.9}]
rect m4 [expr {$xrise_rb - 0.5}] [expr {$yrb - 0.1}] [expr {$d1 + 1.7}] [expr {$yrb + 0.9}]

# supplies
# vdd on the left, vss on the right, both on metal 4
set ytop [expr {$yvgp + 2}]
rect m4 [expr {$xvdd - 1}] 0 [expr {$xvdd + 1}] $ytop
rect m4 [expr {$xvss - 1}] 0 [expr {$xvss + 1}] $ytop
port vdd m4 $xvdd [expr {$ytop - 1}]
port vss m4 $xvss [expr {$ytop - 1}]

foreach y [list [expr {$yvddc + 0.35}] [expr {$yvddl + 0.35}] {*}$bleed_vdd] {
    rect m1 [expr {$xvdd - 1}] [expr {$y - 0.35}] [expr {$xvdd + 1}] [expr {$y + 0.35}]
    stack 1 4 $xvdd $y
}
stack 2 4 $xvdd [expr {([lindex $track(vdd) 0] + [lindex $track(vdd) 1]) / 2}]
set y [expr {($nwell_bottom + $dnw_top) / 2}]
rect m1 [expr {$xvdd - 1}] [expr {$y - 0.4}] [expr {$tap_x + 0.4}] [expr {$y + 0.4}]
stack 1 4 $xvdd $y

# vss: tail sources, resistor ring, the steering taps, MB1
foreach y [list {*}$vss_lines $yres] {
    stack 1 4 $xvss $y
}
foreach y [list $ytap1 [expr {$topmax + 0.3}] $ytap3] {
    set x1 [expr {$steer_half + 0.2}]
    tap_to_m1 $x1 [expr {$y + 0.11}] [expr {$x1 + 0.5}] [expr {$y + 0.29}]
    rect m1 $x1 [expr {$y - 0.1}] $xvss [expr {$y + 0.5}]
    stack 1 4 $xvss [expr {$y + 0.2}]
}
stack 2 4 $xvss [expr {$yvssmb + 0.4}]

# out
select top cell
file mkdir [file join $root build layout]
gds write [file join $root build layout gulsa_core.gds]
quit -noprompt
