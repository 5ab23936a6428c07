# SIZES
set m1_nf 48                ;# M1 and M2: fingers of 2 um
set m1_finger 2.0
set m2_nf 48
set m2_finger 2.0
set cex_side 10.0
set ccas_side 36.0
set rb_length 19.0
set rbs_length 9.5
set rcas_length 10.0
set rout_width 15.0
set rout_length 0.5
set res_width 0.5
set mrb_nf 4
set mrbp_nf 8
set minvp_width 1.0
set minvn_width 0.5
set switch_nf {12 24 48 96}  ;# MS0..MS3, fingers of 2 um
set unit_side 6.0
set fixed_side 25.5          ;# CF, 0.98 pF: 2.44 GHz at least 3.5 codes inside the bank at every corner
set rh_segments {47.5 47.5 47.5 47.5}  ;# RH0..RH3, 190 um each in series pieces
set rd_segments {50.0 50.0}             ;# RD1 and RD2, 100 um each

set out build/layout/lna_core.gds

# HELPERS
cellname create lna_core
load lna_core

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# one cut from metal level a up to level b, with landing pads
proc stack {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        set lower metal$k
        set upper metal[expr {$k + 1}]
        switch $k {
            5 {
                rect metal5 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
                rect metal6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
                rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
            }
            6 {
                rect metal6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
                rect metal7 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
                rect via6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
            }
            default {
                rect $lower [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                rect $upper [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                rect via$k [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
            }
        }
    }
}

proc place {device x y args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    box 0 0 0 0
    return [getcell $cell child 0 0 parent ${x}um ${y}um]
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.4 0 0 0 c $layer
    port make
}

# Finger transistor of 2 um fingers: gate column in metal4 on the left, source
# bus (even strips) and drain bus (odd strips) in metal3. Returns the gate
# column x, the source and drain bus y.
proc finger_mos {device nf finger x y source_span drain_span} {
    set pitch 0.51
    set half [expr {$nf * $pitch / 2.0}]
    place $device $x $y w $finger l 0.13 nf $nf topc 1 botc 1 guard 1 conn_gates 1
    set gate_y [expr {$finger / 2.0 + 0.22}]
    set gx [expr {$x - $half - 1.2}]
    foreach side {1 -1} {
        set yy [expr {$y + $side * $gate_y}]
        hwire metal2 $yy [expr {$gx}] [expr {$x + $half}] 0.2
        stack $gx $yy 2 4
    }
    vwire metal4 $gx [expr {$y - $gate_y}] [expr {$y + $gate_y}]
    set sy [expr {$y - 0.45}]
    set dy [expr {$y + 0.45}]
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x + ($j * $pitch) - $half}]
        set vy [expr {$j % 2 ? $dy : $sy}]
        rect via2 [expr {$sx-0.1}] [expr {$vy-0.1}] [expr {$sx+0.1}] [expr {$vy+0.1}]
    }
    hwire metal3 $sy {*}$source_span 0.6
    hwire metal3 $dy {*}$drain_span 0.6
    return [list $gx $sy $dy [expr {$x + $half}]]
}

# single-finger transistor: gate column on the left, drain strip (left) and
# source strip (right) brought up to metal4 at the device centre
proc single_mos {device finger x y} {
    place $device $x $y w $finger l 0.13 nf 1 topc 1 botc 1 guard 1
    set gate_y [expr {$finger / 2.0 + 0.22}]
    set gx [expr {$x - 0.255 - 1.2}]
    foreach side {1 -1} {
        set yy [expr {$y + $side * $gate_y}]
        hwire metal2 $yy $gx $x 0.2
        stack $gx $yy 2 4
    }
    vwire metal4 $gx [expr {$y - $gate_y}] [expr {$y + $gate_y}]
    foreach sx [list [expr {$x - 0.255}] [expr {$x + 0.255}]] {
        rect metal3 [expr {$sx-0.1}] [expr {$y-0.36}] [expr {$sx+0.1}] [expr {$y+0.36}]
        rect metal4 [expr {$sx-0.15}] [expr {$y-0.15}] [expr {$sx+0.15}] [expr {$y+0.15}]
        rect via2 [expr {$sx-0.1}] [expr {$y-0.1}] [expr {$sx+0.1}] [expr {$y+0.1}]
        rect via3 [expr {$sx-0.1}] [expr {$y-0.1}] [expr {$sx+0.1}] [expr {$y+0.1}]
    }
    return $gx
}

# substrate or well tie of a transistor's guard ring, brought to metal4
proc ring_tie {x ring_y} {
    rect metal1 [expr {$x-0.2}] [expr {$ring_y-0.6}] [expr {$x+0.2}] [expr {$ring_y+0.08}]
    stack $x [expr {$ring_y-0.4}] 1 4
}

# vertical rppd without its own guard ring; returns the pad y at both ends
proc resistor {x y length width} {
    place rppd $x $y w $width l $length bar 0 guard 0
    set pad [expr {$length / 2.0 + 0.24}]
    return [list [expr {$y + $pad}] [expr {$y - $pad}]]
}

# INPUT PAIR
set tank_x 70.0
set m1_half [expr {$m1_nf * 0.255}]
set m2_half [expr {$m2_nf * 0.255}]
set pair_half [expr {max($m1_half, $m2_half)}]
set m2_y [expr {12 + ($m1_finger + $m2_finger) / 2.0 + 4.0}]
set cex_x [expr {40 - $m1_half - 8.76 - $cex_side / 2.0}]
set cex_edge [expr {$cex_x + $cex_side / 2.0}]
set m1 [finger_mos sg13_lv_nmos $m1_nf $m1_finger 40 12 \
    [list [expr {$cex_edge - 0.1}] [expr {40 + $m1_half + 0.3}]] \
    [list [expr {40 - $m1_half - 0.3}] [expr {40 + $pair_half + 1.96}]]]
set m2 [finger_mos sg13_lv_nmos $m2_nf $m2_finger 40 $m2_y \
    [list [expr {40 - $m2_half - 0.3}] [expr {40 + $pair_half + 1.96}]] \
    [list [expr {40 - $m2_half - 0.3}] [expr {$tank_x + 0.3}]]]
set gate_x [lindex $m1 0]

# cascode node between the rows
set cascode_x [expr {40 + $pair_half + 1.36}]
vwire metal4 $cascode_x [lindex $m1 2] [lindex $m2 1]
stack $cascode_x [lindex $m1 2] 3 4
stack $cascode_x [lindex $m2 1] 3 4

# Cex beside M1: top plate rfin, bottom plate rfsrc
place cap_cmim $cex_x 12 w $cex_side l $cex_side
stack [expr {$cex_edge + 0.2}] [lindex $m1 1] 3 5
vwire metal4 $gate_x [lindex $m1 1] 12
stack $gate_x 12 4 6
rect metal6 [expr {$cex_edge - 1.2}] 11.15 [expr {$gate_x + 0.85}] 12.85
pin rfin metal6 [expr {$gate_x - 4.56}] 12
pin rfsrc metal3 [expr {$cex_edge + 1.4}] [lindex $m1 1]

# CASCODE GATE
set ccas_cx 24.0
set ccas_cy 46.0
set ccas_low [expr {$ccas_cy - $ccas_side / 2.0}]
place cap_cmim $ccas_cx $ccas_cy w $ccas_side l $ccas_side
set vcas_x [lindex $m2 0]
vwire metal4 $vcas_x $m2_y 24.2
stack $vcas_x 24.2 4 6
rect metal6 [expr {$vcas_x - 0.85}] 23.3 [expr {$vcas_x + 0.85}] [expr {$ccas_low + 0.4}]
lassign [resistor 48 40 $rcas_length $res_width] rcas_top rcas_bottom
stack 48 $rcas_bottom 2 3
hwire metal3 $rcas_bottom 45.5 48
stack 45.5 $rcas_bottom 3 6
rect metal6 [expr {$ccas_cx + $ccas_side / 2.0 - 1.0}] [expr {$rcas_bottom - 0.85}] 45.5 [expr {$rcas_bottom + 0.85}]
stack 48 $rcas_top 2 4

# CCAS bottom plate to the vss spine
set ccas_left [expr {$ccas_cx - $ccas_side / 2.0 - 0.6}]
rect metal5 0.5 [expr {$ccas_cy - 1}] [expr {$ccas_left + 0.2}] [expr {$ccas_cy + 1}]
stack 1.0 $ccas_cy 4 5
vwire metal4 1.0 $ccas_cy -30 1.0
stack 1.0 -30 3 4

# GATE FEED AND RESET BYPASS
lassign [resistor 8 -10 $rb_length $res_width] rb_top rb_bottom
lassign [resistor 12 -14.5 $rbs_length $res_width] rbs_top rbs_bottom
set mrb [finger_mos sg13_lv_nmos $mrb_nf 2.0 32 -4 {30.7 37.0} [list [expr {$gate_x - 0.66}] 36.0]]
set mrbp [finger_mos sg13_lv_pmos $mrbp_nf 2.0 32 -12 {11.8 37.0} {29.7 36.0}]
set invp_gate [single_mos sg13_lv_pmos $minvp_width 48 -12]

# MINVN is too short for the generator's strip vias next to its gate vias:
# its strips get narrower vias of their own and leave sideways in metal2
place sg13_lv_nmos 44 -4 w $minvn_width l 0.13 nf 1 topc 1 botc 1 guard 1 viasrc 0 viadrn 0
set invn_gate [expr {44 - 0.255 - 1.2}]
set invn_gate_y [expr {-4 + $minvn_width / 2.0 + 0.22}]
foreach gy [list $invn_gate_y [expr {-8 - $invn_gate_y}]] {
    hwire metal2 $gy $invn_gate 44 0.2
    stack $invn_gate $gy 2 4
}
vwire metal4 $invn_gate [expr {-8 - $invn_gate_y}] $invn_gate_y
set invn_drain 43.25
set invn_source 44.75
foreach sx {43.745 44.255} tx [list $invn_drain $invn_source] {
    rect via1 [expr {$sx-0.1}] -4.1 [expr {$sx+0.1}] -3.9
    rect metal2 [expr {min($sx,$tx)-0.15}] -4.105 [expr {max($sx,$tx)+0.15}] -3.895
    rect metal3 [expr {$tx-0.15}] -4.25 [expr {$tx+0.15}] -3.75
    rect metal4 [expr {$tx-0.15}] -4.15 [expr {$tx+0.15}] -3.85
    rect via2 [expr {$tx-0.1}] -4.1 [expr {$tx+0.1}] -3.9
    rect via3 [expr {$tx-0.1}] -4.1 [expr {$tx+0.1}] -3.9
}

# rfin down the gate column to the bypass and RB
vwire metal4 $gate_x -3.55 [lindex $m1 1]
stack $gate_x [lindex $mrb 2] 3 4
stack 8 $rb_top 2 3
hwire metal3 $rb_top 8 $gate_x
stack $gate_x $rb_top 3 4
vwire metal4 35.5 [lindex $mrb 2] [lindex $mrbp 2]
stack 35.5 [lindex $mrb 2] 3 4
stack 35.5 [lindex $mrbp 2] 3 4

# bypass node to RBS
vwire metal4 36.6 [lindex $mrb 1] [lindex $mrbp 1]
stack 36.6 [lindex $mrb 1] 3 4
stack 36.6 [lindex $mrbp 1] 3 4
stack 12 $rbs_top 2 4
vwire metal4 12 [lindex $mrbp 1] $rbs_top
stack 12 [lindex $mrbp 1] 3 4

# vbias between RB and RBS
hwire metal2 $rb_bottom 8 12 0.36
vwire metal2 12 $rb_bottom $rbs_bottom 0.36
pin vbias metal2 10 $rb_bottom

# rst and its inverse
set rst_y -6.5
set rstn_y -8.0
vwire metal4 [lindex $mrb 0] $rst_y -4
vwire metal4 $invn_gate $rst_y $invn_gate_y
vwire metal4 $invp_gate $rst_y -12
hwire metal3 $rst_y [lindex $mrb 0] $invp_gate
foreach x [list [lindex $mrb 0] $invn_gate $invp_gate] {stack $x $rst_y 3 4}
pin rst metal3 40 $rst_y
vwire metal4 [lindex $mrbp 0] $rstn_y -12
vwire metal4 $invn_drain -4 $rstn_y 0.3
vwire metal4 47.745 -12 $rstn_y 0.3
hwire metal3 $rstn_y [lindex $mrbp 0] 47.745
foreach x [list [lindex $mrbp 0] $invn_drain 47.745] {
    rect via3 [expr {$x-0.1}] [expr {$rstn_y-0.1}] [expr {$x+0.1}] [expr {$rstn_y+0.1}]
}
rect metal4 [expr {[lindex $mrbp 0]-0.2}] [expr {$rstn_y-0.2}] [expr {[lindex $mrbp 0]+0.2}] [expr {$rstn_y+0.2}]

# supplies of the inverter and the pMOS wells
vwire metal4 $invn_source -4 -30 0.3
rect via3 [expr {$invn_source-0.1}] -30.1 [expr {$invn_source+0.1}] -29.9
vwire metal4 48.255 -12 -32 0.3
rect via3 48.155 -32.1 48.355 -31.9
ring_tie 32 [expr {-12 - 1.59}]
vwire metal4 32 [expr {-12 - 1.99}] -32
stack 32 -32 3 4
ring_tie 47.5 [expr {-12 - $minvp_width / 2.0 - 0.59}]
vwire metal4 47.5 [expr {-12 - $minvp_width / 2.0 - 0.99}] -32
stack 47.5 -32 3 4

# OUTPUT
set rout_x [expr {$tank_x - $rout_width / 2.0 + 1.5}]
lassign [resistor $rout_x 30 $rout_length $rout_width] rout_top rout_bottom
vwire metal4 $tank_x [lindex $m2 2] 58 1.0
stack $tank_x [lindex $m2 2] 3 4
stack $tank_x $rout_top 2 4
set rfout_x [expr {$rout_x - $rout_width / 2.0 + 3.0}]
stack $rfout_x $rout_bottom 2 3
pin rfout metal3 $rfout_x $rout_bottom
pin tank metal4 $tank_x 40

# CAPACITOR BANK
# unit map, bottom inner row first: every bit's units sit symmetric about the
# centre unit, which is bit 0; the ring around the map holds shorted dummies
set bank_map {
    {3 1 3 2 3}
    {2 3 0 3 2}
    {3 2 3 1 3}
}
set ax 80.0
set ay 40.0
set pitch 9.0
set track_offset {0 2.7 1 1.35 2 0.0 3 -1.35 vss -2.7}
set bus_y {vss 34.0 3 32.8 2 31.6 1 30.4 0 29.2}
set unit_half [expr {$unit_side / 2.0}]
set plate_half [expr {$unit_half + 0.6}]
set top_half [expr {$unit_half - 0.2}]

for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set cx [expr {$ax + $c * $pitch}]
        set cy [expr {$ay + $r * $pitch}]
        place cap_cmim $cx $cy w $unit_side l $unit_side
        if {$r >= 1 && $r <= 3 && $c >= 1 && $c <= 5} {
            set net [lindex $bank_map [expr {$r - 1}] [expr {$c - 1}]]
        } else {
            set net vss
            # top plate shorted to the bottom plate through a tab on the outer side
            if {$c == 0} {set dir {-1 0}} elseif {$c == 6} {set dir {1 0}} elseif {$r == 0} {set dir {0 -1}} else {set dir {0 1}}
            lassign $dir dx dy
            set near [expr {$plate_half - 0.1}]
            set far [expr {$plate_half + 2.0}]
            set via_near [expr {$plate_half + 1.16}]
            set via_far [expr {$plate_half + 1.78}]
            set m6_near [expr {$unit_half - 0.4}]
            set m6_far [expr {$plate_half + 2.1}]
            if {$dx != 0} {
                rect metal5 [expr {$cx + $dx*$near}] [expr {$cy-1}] [expr {$cx + $dx*$far}] [expr {$cy+1}]
                rect metal6 [expr {$cx + $dx*$m6_near}] [expr {$cy-1}] [expr {$cx + $dx*$m6_far}] [expr {$cy+1}]
                rect via5 [expr {$cx + $dx*$via_near}] [expr {$cy-0.31}] [expr {$cx + $dx*$via_far}] [expr {$cy+0.31}]
            } else {
                rect metal5 [expr {$cx-1}] [expr {$cy + $dy*$near}] [expr {$cx+1}] [expr {$cy + $dy*$far}]
                rect metal6 [expr {$cx-1}] [expr {$cy + $dy*$m6_near}] [expr {$cx+1}] [expr {$cy + $dy*$m6_far}]
                rect via5 [expr {$cx-0.31}] [expr {$cy + $dy*$via_near}] [expr {$cx+0.31}] [expr {$cy + $dy*$via_far}]
            }
        }
        set tx [expr {$cx + [dict get $track_offset $net]}]
        set vy [expr {$cy - $plate_half + 0.3}]
        stack $tx $vy 4 5
        vwire metal4 $tx $vy [dict get $bus_y $net] 0.6
        stack $tx [dict get $bus_y $net] 3 4
    }
}

# tank plate over the inner rows, joined at the outer inner columns
for {set r 1} {$r <= 3} {incr r} {
    set cy [expr {$ay + $r * $pitch}]
    rect metal6 [expr {$ax + $pitch - $top_half}] [expr {$cy - $top_half}] [expr {$ax + 5*$pitch + $top_half}] [expr {$cy + $top_half}]
}
foreach c {1 5} {
    set cx [expr {$ax + $c * $pitch}]
    rect metal6 [expr {$cx - $top_half}] [expr {$ay + $pitch}] [expr {$cx + $top_half}] [expr {$ay + 3*$pitch}]
}

# fixed capacitor CF beside the array, its bottom plate to the vss bus
set cf_x [expr {$ax + 6*$pitch + 8.0 + $fixed_side / 2.0}]
set bank_y [expr {$ay + 2*$pitch}]
place cap_cmim $cf_x $bank_y w $fixed_side l $fixed_side
set cf_low [expr {$bank_y - $fixed_side / 2.0 - 0.6}]
rect metal5 [expr {$cf_x - 1}] 36.0 [expr {$cf_x + 1}] [expr {$cf_low + 0.2}]
stack $cf_x 36.4 4 5
vwire metal4 $cf_x 36.4 34.0
stack $cf_x 34.0 3 4

# tank crosses the dummy ring in TopMetal2 on both sides
stack $tank_x $bank_y 4 7
stack [expr {$ax + $pitch}] $bank_y 6 7
hwire metal7 $bank_y $tank_x [expr {$ax + $pitch}] 2.0
stack [expr {$ax + 5*$pitch}] $bank_y 6 7
stack $cf_x $bank_y 6 7
hwire metal7 $bank_y [expr {$ax + 5*$pitch}] $cf_x 2.0

# switches below the array, their straps between the array's columns of tracks
set switch_y {22 22 6 14}
set switch_x {79.4 94.28 126.56 116.32}
set bus_left [expr {$ax - 4.0}]
set rx0 [expr {$cf_x - 6.0}]
for {set k 0} {$k < 4} {incr k} {
    set nf [lindex $switch_nf $k]
    set x [lindex $switch_x $k]
    set y [lindex $switch_y $k]
    set half [expr {$nf * 0.255}]
    set right [expr {$x + $half + 2.4}]
    set sw [finger_mos sg13_lv_nmos $nf 2.0 $x $y [list [expr {$x - $half - 0.3}] $right] [list [expr {$x - $half - 0.3}] $right]]
    pin code$k metal4 [lindex $sw 0] $y
    set sx [expr {$x + $half + 1.2}]
    set dx [expr {$x + $half + 2.1}]
    vwire metal4 $sx [lindex $sw 1] [dict get $bus_y vss]
    stack $sx [lindex $sw 1] 3 4
    stack $sx [dict get $bus_y vss] 3 4
    vwire metal4 $dx [lindex $sw 2] [dict get $bus_y $k]
    stack $dx [lindex $sw 2] 3 4
    stack $dx [dict get $bus_y $k] 3 4
    set ring_y [expr {$y - 1.59}]
    rect metal1 [expr {$x-0.2}] [expr {$ring_y-0.6}] [expr {$x+0.2}] [expr {$ring_y+0.08}]
    stack $x [expr {$ring_y-0.4}] 1 3
    vwire metal3 $x [expr {$ring_y-0.4}] [lindex $sw 1]
}

# feed resistors: each RH in series pieces, then RD1 and RD2
set res_pitch 2.0
set res_top 26.0
set halfvdd_y 27.2
set column 0
set halfvdd_x {}
proc chain {x0 pieces} {
    global res_top res_pitch res_width
    set n [llength $pieces]
    set ends {}
    for {set s 0} {$s < $n} {incr s} {
        set l [lindex $pieces $s]
        set x [expr {$x0 + $s * $res_pitch}]
        set pad [expr {$l / 2.0 + 0.24}]
        set cy [expr {$res_top - $pad}]
        resistor $x $cy $l $res_width
        lappend ends [list $x $res_top [expr {$cy - $pad}]]
    }
    for {set s 0} {$s < $n - 1} {incr s} {
        lassign [lindex $ends $s] xa ta ba
        lassign [lindex $ends [expr {$s+1}]] xb tb bb
        if {$s % 2} {hwire metal2 $ta $xa $xb 0.36} else {hwire metal2 $ba $xa $xb 0.36}
    }
    return [list [lindex $ends 0 0] [lindex $ends end 0]]
}
set bus_right 0
for {set k 0} {$k < 4} {incr k} {
    lassign [chain [expr {$rx0 + $k * 8.0}] $rh_segments] start end
    stack $start $res_top 2 4
    vwire metal4 $start $res_top [dict get $bus_y $k]
    stack $start [dict get $bus_y $k] 3 4
    hwire metal3 [dict get $bus_y $k] $bus_left $start 0.6
    stack $end $res_top 2 3
    vwire metal3 $end $res_top $halfvdd_y
    lappend halfvdd_x $end
}
set rd_x [expr {$rx0 + 32.0}]
lassign [chain $rd_x $rd_segments] rd1_half rd1_vdd
lassign [chain [expr {$rd_x + 4.0}] $rd_segments] rd2_half rd2_vss
foreach x [list $rd1_half $rd2_half] {
    stack $x $res_top 2 3
    vwire metal3 $x $res_top $halfvdd_y
    lappend halfvdd_x $x
}
hwire metal3 $halfvdd_y [lindex $halfvdd_x 0] [lindex $halfvdd_x end]
hwire metal3 [dict get $bus_y vss] $bus_left [expr {$cf_x + 1.0}] 0.6

# SUPPLY RAILS
set right_edge [expr {$rd2_vss + 2.0}]
hwire metal3 -30 0.5 $right_edge 0.8
hwire metal3 -32 0.5 $right_edge 0.8
pin vss metal3 4 -30
pin vdd metal3 4 -32
stack $rd1_vdd $res_top 2 4
vwire metal4 $rd1_vdd -32 84.0
stack $rd1_vdd -32 3 4
stack $rd1_vdd 84.0 3 4
stack $rd2_vss $res_top 2 4
vwire metal4 $rd2_vss -30 $res_top
stack $rd2_vss -30 3 4
hwire metal3 84.0 48 $rd1_vdd 0.8
vwire metal4 48 $rcas_top 84.0
stack 48 84.0 3 4

# array vss to the rail
vwire metal4 76.5 [dict get $bus_y vss] -30
stack 76.5 [dict get $bus_y vss] 3 4
stack 76.5 -30 3 4

# WRITE
select top cell
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
