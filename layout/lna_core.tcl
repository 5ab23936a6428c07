# SIZES
set m1_nf 48                ;# M1 and M2: fingers of 2 um
set m1_finger 2.0
set m2_nf 48
set m2_finger 2.0
set cex_side 9.0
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
set fixed_side 24.6          ;# CF, 0.91 pF: 2.44 GHz about four codes inside the bank at every corner
set rh_segments {47.5 47.5 47.5 47.5}  ;# RH0..RH3, 190 um each in series pieces
set rd_segments {50.0 50.0}             ;# RD1 and RD2, 100 um each

set out build/layout/lna_core.gds

# HELPERS
cellname create lna_core
load lna_core
source layout/drawing.tcl

# Finger transistor of 2 um fingers for small signals: gate column in metal4
# on the left, source bus (even strips) and drain bus (odd strips) in metal3.
# Returns the gate column x, the source and drain bus y.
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

# Finger transistor of 2 um fingers for RF current: every strip reaches metal3
# through a column of cuts, the drains run up into a metal3 bus above the
# device and the sources down into one below it, both as wide as the device.
# Returns the strip x of strip 0, the top of the drain bus and the bottom of
# the source bus.
proc rf_mos {device nf x y drain_height source_height} {
    set pitch 0.51
    set half [expr {$nf * $pitch / 2.0}]
    place $device $x $y w 2.0 l 0.13 nf $nf topc 1 botc 1 guard 1 conn_gates 1
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x + ($j * $pitch) - $half}]
        rect via2 [expr {$sx-0.1}] [expr {$y-0.82}] [expr {$sx+0.1}] [expr {$y+0.82}]
        if {$j % 2} {
            rect metal3 [expr {$sx-0.1}] [expr {$y-0.82}] [expr {$sx+0.1}] [expr {$y+1.9}]
        } else {
            rect metal3 [expr {$sx-0.1}] [expr {$y-1.9}] [expr {$sx+0.1}] [expr {$y+0.82}]
        }
    }
    set left [expr {$x - $half - 0.3}]
    set right [expr {$x + $half + 0.3}]
    rect metal3 $left [expr {$y+1.8}] $right [expr {$y+1.8+$drain_height}]
    rect metal3 $left [expr {$y-1.8-$source_height}] $right [expr {$y-1.8}]
    return [list [expr {$x - $half}] [expr {$y+1.8+$drain_height}] [expr {$y-1.8-$source_height}]]
}

# gate tap of an rf_mos between two source strips: the bottom gate bus up to a
# metal4 wire that leaves downwards
proc gate_tap {x y bottom} {
    set gy [expr {$y - 1.22}]
    rect via2 [expr {$x-0.1}] [expr {$gy-0.1}] [expr {$x+0.1}] [expr {$gy+0.1}]
    rect metal3 [expr {$x-0.14}] [expr {$y-1.58}] [expr {$x+0.14}] [expr {$y-1.05}]
    rect via3 [expr {$x-0.1}] [expr {$gy-0.1}] [expr {$x+0.1}] [expr {$gy+0.1}]
    rect metal4 [expr {$x-0.15}] $bottom [expr {$x+0.15}] [expr {$gy+0.15}]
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
# M1 and M2 share the cascode bus between their rows; M1's sources run down
# into the rfsrc strap and M2's drains up into the tank bus.
rf_mos sg13_lv_nmos $m1_nf 40 12 3.4 3.0
rf_mos sg13_lv_nmos $m2_nf 40 19 3.0 3.4
set m1_half [expr {$m1_nf * 0.255}]
set gate_left [expr {40 - $m1_half - 1.2}]
set gate_right [expr {40 + $m1_half + 1.6}]

# M1's gate buses widened and fed from both ends. No strap runs over the
# device: a metal4 strap there put 13 fF from rfin to the cascode node.
set gate_pad [expr {$gate_right - 0.84}]
rect metal2 24.6 13.12 [expr {$gate_pad + 2.5}] 13.82
rect metal2 [expr {40 - $m1_half}] 10.18 [expr {$gate_pad + 2.5}] 10.88
rect metal2 24.6 11.0 27.06 14.3
cuts 2 4 24.7 11.1 26.95 14.2
rect metal2 $gate_pad 10.18 [expr {$gate_pad + 2.5}] 13.82
cuts 2 4 [expr {$gate_pad + 0.05}] 10.23 [expr {$gate_pad + 2.45}] 13.77
rect metal4 [expr {$gate_right - 0.6}] -0.46 [expr {$gate_right + 0.6}] 10.5

# rfin strap and Cex: Cex's bottom plate sits on the rfsrc strap, its top
# plate comes up in TopMetal1 onto the rfin strap
place cap_cmim 13 4.6 w $cex_side l $cex_side
rect metal4 0.5 11.0 27.06 14.3
cuts 4 5 0.6 11.1 26.95 14.2
rect metal6 8.7 8.5 17.3 14.3
cuts 5 6 9.1 11.4 16.9 13.9
pin rfin metal4 1.5 12.65

# rfin on to M1's right gate pad in TopMetal1 over the rfsrc strap, so both
# gate buses are fed from both ends
rect metal6 17.0 3.6 55.7 8.4
rect metal5 53.1 3.6 55.45 8.4
cuts 5 6 53.2 3.7 55.35 8.3
cuts 4 5 53.3 3.7 54.4 8.3

# rfsrc strap from M1's source bus to the pin where the bondwire lands; no
# Via4 within 0.81 um of Cex's MIM
rect metal3 0.5 3.0 27.5 10.2
cuts 3 4 0.55 3.05 52.49 9.85
rect metal5 0.5 3.0 8.0 9.9
rect metal5 18.0 3.0 52.54 9.9
cuts 4 5 0.55 3.05 7.1 9.85
cuts 4 5 18.9 3.05 52.49 9.85
pin rfsrc metal3 1.5 6.6

# guard rings of M1 and M2 to a vss band under the rfsrc strap, and on to
# the CCAS spine: through the substrate alone their bulk would sit kohms from vss
foreach x {30.0 35.0 40.0 45.0 50.0} {
    rect metal1 [expr {$x - 0.2}] 0.8 [expr {$x + 0.2}] 10.45
    rect metal1 [expr {$x - 0.2}] 13.6 [expr {$x + 0.2}] 17.4
}
rect metal1 0.6 0.8 56.0 2.4
cuts 1 2 0.9 0.85 55.7 2.35

# M2's gate column to CCAS
# M2's gate buses widened like M1's and fed from pads at both ends. The left
# pad climbs through arrays of cuts to a TopMetal1 column under CCAS's top
# plate; the column keeps 1.64 um of TopMetal1 from Cex's top and 0.6 um of
# Metal5 from CCAS's bottom plate.
set column_left 19.5
set column_right [expr {$gate_left + 0.5}]
rect metal2 $column_left 20.12 [expr {40 + $m1_half}] 20.82
rect metal2 $column_left 17.18 [expr {40 + $m1_half}] 17.88
cuts 2 4 [expr {$column_left + 0.05}] 15.05 [expr {$column_right - 0.05}] 26.65
cuts 4 5 [expr {$column_left + 0.05}] 15.05 [expr {$column_right - 0.05}] 26.65
cuts 5 6 [expr {$column_left + 0.05}] 15.05 [expr {$column_right - 0.05}] 26.65

# The right pad reaches the column over the device in TopMetal1. Up to Metal5
# it stays below the tank bus, which would otherwise carry its capacitance.
set right_pad [expr {40 + $m1_half + 0.66}]
set right_end 62.0
rect metal2 [expr {40 + $m1_half}] 20.12 $right_pad 20.82
rect metal2 [expr {40 + $m1_half}] 17.18 $right_pad 17.88
cuts 2 4 [expr {$right_pad + 0.05}] 14.95 [expr {$right_end - 0.05}] 20.45
cuts 4 5 [expr {$right_pad + 0.05}] 14.95 [expr {$right_end - 0.05}] 20.45
cuts 5 6 [expr {$right_pad + 0.05}] 14.95 [expr {$right_end - 0.05}] 20.4
rect metal6 $column_right 19.0 [expr {$right_end + 0.3}] 24.15

# tank bus: M2's drains out to the tank strap, which climbs to TopMetal2
rect metal3 [expr {40 + $m1_half}] 20.8 76.0 23.8
cuts 3 7 66.5 20.8 75.5 23.8
rect metal7 66.5 20.8 75.5 57.0
rect metal7 66.5 47.2 87.0 57.0

# GATE FEED AND RESET BYPASS
lassign [resistor 8 -10 $rb_length $res_width] rb_top rb_bottom
lassign [resistor 12 -14.5 $rbs_length $res_width] rbs_top rbs_bottom
set mrb [finger_mos sg13_lv_nmos $mrb_nf 2.0 32 -4 {30.7 37.0} {30.7 36.0}]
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

# rfin from M1's right gate column to RB and the bypass
stack 8 $rb_top 2 3
hwire metal3 $rb_top 8 $gate_right
stack $gate_right $rb_top 3 4
vwire metal4 35.5 $rb_top [lindex $mrbp 2]
stack 35.5 $rb_top 3 4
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

# CASCODE GATE
set ccas_cx 24.0
set ccas_cy 46.0
set ccas_low [expr {$ccas_cy - $ccas_side / 2.0}]
place cap_cmim $ccas_cx $ccas_cy w $ccas_side l $ccas_side
rect metal6 [expr {$column_left - 0.3}] 26.0 [expr {$column_right + 0.3}] [expr {$ccas_low + 0.6}]
lassign [resistor 48 40 $rcas_length $res_width] rcas_top rcas_bottom
stack 48 $rcas_bottom 2 3
hwire metal3 $rcas_bottom 45.5 48
stack 45.5 $rcas_bottom 3 6
rect metal6 [expr {$ccas_cx + $ccas_side / 2.0 - 1.0}] [expr {$rcas_bottom - 0.85}] 45.5 [expr {$rcas_bottom + 0.85}]
stack 48 $rcas_top 2 4

# CCAS bottom plate to the vss plane
# Metal5 from the plate's right edge over RCAS to the plane, around RCAS's
# landing; TopMetal1 over it on the right of RCAS's TopMetal1 strap, crossing
# under the tank strap where it is narrowest.
set ccas_right [expr {$ccas_cx + $ccas_side / 2.0 + 0.6}]
set ccas_top [expr {$ccas_cy + $ccas_side / 2.0 + 0.6}]
set return_left 48.1
set return_right 64.9
rect metal5 $ccas_right 24.5 78.6 33.7
rect metal5 $ccas_right 35.6 $return_right $ccas_top
rect metal5 46.5 24.5 $return_right $ccas_top
cuts 5 6 [expr {$return_left + 0.35}] 26.25 [expr {$return_right - 0.35}] [expr {$ccas_top - 1.2}]
cuts 5 6 43.95 26.25 [expr {$return_left - 0.35}] 31.7
cuts 5 6 [expr {$return_right + 0.35}] 26.25 77.5 31.85
rect metal6 77.0 25.9 79.0 32.2

# CCAS bottom plate down a metal2 spine to the vss rail
set ccas_left [expr {$ccas_cx - $ccas_side / 2.0 - 0.6}]
rect metal5 0.5 [expr {$ccas_cy - 1}] [expr {$ccas_left + 0.2}] [expr {$ccas_cy + 1}]
stack 1.0 $ccas_cy 2 5
vwire metal2 1.0 $ccas_cy -30 0.4
stack 1.0 -30 2 3

# OUTPUT
# ROUT's lower pad takes the tank from the tank bus, its upper pad is rfout
set rout_x 64.0
lassign [resistor $rout_x 30 $rout_length $rout_width] rout_top rout_bottom
set rout_left [expr {$rout_x - $rout_width / 2.0 + 0.5}]
set rout_right [expr {$rout_x + $rout_width / 2.0 - 0.5}]
cuts 2 3 $rout_left [expr {$rout_bottom - 0.1}] $rout_right [expr {$rout_bottom + 0.1}]
rect metal3 [expr {$rout_left - 0.1}] 23.8 [expr {$rout_right + 0.1}] [expr {$rout_bottom + 0.19}]
cuts 2 3 $rout_left [expr {$rout_top - 0.1}] $rout_right [expr {$rout_top + 0.1}]
rect metal3 [expr {$rout_left - 0.1}] [expr {$rout_top - 0.19}] [expr {$rout_right + 0.1}] 32.0
pin rfout metal3 $rout_x 31.5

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
set pitch_x 9.0
set pitch_y 10.0             ;# the bottom-plate cuts sit in the gap below each unit
set track_offset {1 -3.0 2 0.0 3 3.0}
set landing {3 31.8 2 22.2 1 20.6 0 19.4}
set unit_half [expr {$unit_side / 2.0}]
set plate_half [expr {$unit_half + 0.6}]
set top_half [expr {$unit_half - 0.2}]

for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set cx [expr {$ax + $c * $pitch_x}]
        set cy [expr {$ay + $r * $pitch_y}]
        place cap_cmim $cx $cy w $unit_side l $unit_side
        if {$r >= 1 && $r <= 3 && $c >= 1 && $c <= 5} {
            # bottom plate down a tab to its own metal4 track; Via4 keeps
            # 0.81 um from every MIM
            set net [lindex $bank_map [expr {$r - 1}] [expr {$c - 1}]]
            set t [expr {$cx + [dict get $track_offset $r]}]
            rect metal5 [expr {$cx - 4.3}] [expr {$cy - 6.1}] [expr {$cx + 4.3}] [expr {$cy - $plate_half + 0.1}]
            cuts 4 5 [expr {$t - 0.95}] [expr {$cy - 6.05}] [expr {$t + 0.95}] [expr {$cy - 3.85}]
            rect metal4 [expr {$t - 1.0}] [dict get $landing $net] [expr {$t + 1.0}] [expr {$cy - 3.8}]
            cuts 3 4 [expr {$t - 0.95}] [expr {[dict get $landing $net] + 0.05}] [expr {$t + 0.95}] [expr {[dict get $landing $net] + ($net == 3 ? 2.95 : ($net == 2 ? 2.35 : ($net == 1 ? 1.15 : 0.75)))}]
            continue
        }
        # dummy: top plate shorted to the bottom plate through a tab on the outer side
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
        # dummies joined around the ring in metal5
        if {($r == 0 || $r == 4) && $c < 6} {
            rect metal5 [expr {$cx + $plate_half - 0.1}] [expr {$cy-1}] [expr {$cx + $pitch_x - $plate_half + 0.1}] [expr {$cy+1}]
        }
        if {($c == 0 || $c == 6) && $r < 4} {
            rect metal5 [expr {$cx-1}] [expr {$cy + $plate_half - 0.1}] [expr {$cx+1}] [expr {$cy + $pitch_y - $plate_half + 0.1}]
        }
    }
}
# the ring's bottom corners down to the vss plane
foreach cx [list [expr {$ax - 2.6}] [expr {$ax + 6*$pitch_x + 2.6}]] {
    rect metal5 [expr {$cx - 0.9}] 28.5 [expr {$cx + 0.9}] [expr {$ay - $plate_half + 0.1}]
}

# tank plate: TopMetal1 over the inner rows, joined at the outer inner
# columns, under a TopMetal2 sheet with arrays of TopVia2
for {set r 1} {$r <= 3} {incr r} {
    set cy [expr {$ay + $r * $pitch_y}]
    rect metal6 [expr {$ax + $pitch_x - $top_half}] [expr {$cy - $top_half}] [expr {$ax + 5*$pitch_x + $top_half}] [expr {$cy + $top_half}]
    cuts 6 7 [expr {$ax + $pitch_x - $top_half + 0.2}] [expr {$cy - $top_half + 0.2}] [expr {$ax + 5*$pitch_x + $top_half - 0.2}] [expr {$cy + $top_half - 0.2}]
}
foreach c {1 5} {
    set cx [expr {$ax + $c * $pitch_x}]
    rect metal6 [expr {$cx - $top_half}] [expr {$ay + $pitch_y}] [expr {$cx + $top_half}] [expr {$ay + 3*$pitch_y}]
    foreach r {1 2} {
        set cy [expr {$ay + $r * $pitch_y}]
        cuts 6 7 [expr {$cx - $top_half + 0.2}] [expr {$cy + $top_half}] [expr {$cx + $top_half - 0.2}] [expr {$cy + $pitch_y - $top_half}]
    }
}
set sheet_bottom [expr {$ay + $pitch_y - $top_half}]
set sheet_top [expr {$ay + 3*$pitch_y + $top_half}]

# fixed capacitor CF beside the array, under the same sheet
set cf_x [expr {$ax + 6*$pitch_x + 8.0 + $fixed_side / 2.0}]
set cf_y [expr {$ay + 2*$pitch_y}]
set cf_top [expr {$fixed_side / 2.0 - 0.2}]
place cap_cmim $cf_x $cf_y w $fixed_side l $fixed_side
cuts 6 7 [expr {$cf_x - $cf_top + 0.2}] [expr {$cf_y - $cf_top + 0.2}] [expr {$cf_x + $cf_top - 0.2}] [expr {$cf_y + $cf_top - 0.2}]
rect metal7 [expr {$ax + $pitch_x - $top_half}] $sheet_bottom [expr {$cf_x + $cf_top}] $sheet_top

# tank pin at the top edge, beside the decap's vddt pin
set tank_pin_x [expr {$cf_x + 5.0}]
rect metal7 [expr {$cf_x - 4.75}] $sheet_top [expr {$cf_x + $cf_top}] 86.0
pin tank metal7 $tank_pin_x 84.0

# SWITCHES
# MS3 sits right under the array and takes its tracks on its drain bus. MS1,
# MS2 and MS0 sit in a row below, fed from bit buses (metal2 under metal3)
# that the other tracks land on. Every source bus climbs to the vss plane.
set switch_x {124.5 86.0 107.0 107.0}
set switch_y {14.0 14.0 14.0 30.0}
set tap_strip {5 11 23 39}   ;# odd strip of each switch's gate tap, clear of the tracks
for {set k 0} {$k < 4} {incr k} {
    set nf [lindex $switch_nf $k]
    set x [lindex $switch_x $k]
    set y [lindex $switch_y $k]
    set sw [rf_mos sg13_lv_nmos $nf $x $y 3.0 3.0]
    set tap_x [expr {[lindex $sw 0] + [lindex $tap_strip $k] * 0.51}]
    gate_tap $tap_x $y 5.0
    pin code$k metal4 $tap_x 6.0
    set ring_y [expr {$y - 1.59}]
    rect metal1 [expr {$x-0.2}] [expr {$ring_y-0.6}] [expr {$x+0.2}] [expr {$ring_y+0.08}]
    stack $x [expr {$ring_y-0.4}] 1 3
}
rect metal3 79.58 8.2 127.86 11.2

# bit buses
foreach {bit x1 x2 y1 y2} {0 105.4 127.86 19.4 20.2  1 79.58 120.5 20.6 21.8  2 87.5 126.5 22.2 24.6} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    cuts 2 3 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# jumpers from each bit bus down to its switch's drain bus
foreach {bus_top xs} {24.6 {97.5 101.0 104.7 110.0 113.0 116.0} 21.8 {82.0 86.0 91.0} 20.2 {123.0 126.0}} {
    foreach x $xs {
        rect metal4 [expr {$x - 0.9}] 15.8 [expr {$x + 0.9}] $bus_top
        cuts 3 4 [expr {$x - 0.85}] 15.85 [expr {$x + 0.85}] 18.75
    }
}
foreach {x y1 y2} {97.5 22.25 24.55  104.7 22.25 24.55  110.0 22.25 24.55  116.0 22.25 24.55
                   82.0 20.65 21.75  86.0 20.65 21.75  91.0 20.65 21.75  123.0 19.45 20.15  126.0 19.45 20.15} {
    cuts 3 4 [expr {$x - 0.85}] $y1 [expr {$x + 0.85}] $y2
}

# VSS PLANE
# Metal5 and TopMetal1 under the switches, beside CF and on to the decap's vss
# strap, joined by arrays of TopVia1; the source buses climb to it through
# metal4 islands between the tracks and the gate wires.
foreach {x1 x2} {82.5 87.4 90.6 93.4 96.6 99.4 103.2 105.4 108.6 111.4 114.6 117.4 120.6 123.4 126.6 131.5} {
    cuts 3 5 $x1 25.3 $x2 28.1
}
foreach {x1 x2} {79.8 84.7 86.3 101.6 103.2 105.7 107.3 123.2 124.8 127.6} {
    cuts 3 5 $x1 8.3 $x2 11.1
}
set plane_right 194.0
rect metal5 78.0 4.0 $plane_right 29.0
rect metal5 [expr {$cf_x + $fixed_side / 2.0 + 0.4}] 4.0 $plane_right [expr {$cf_y + $fixed_side / 2.0 + 0.6}]
cuts 5 6 78.4 4.4 [expr {$plane_right - 0.4}] 28.6
cuts 5 6 [expr {$cf_x + $fixed_side / 2.0 + 1.9}] 28.6 [expr {$plane_right - 0.4}] [expr {$cf_y + $fixed_side / 2.0 + 0.2}]
rect metal6 78.0 4.0 $plane_right 29.0

# FEED RESISTORS
# each RH in series pieces, then RD1 and RD2; each bit's drain net reaches its
# RH through a thin wire, since only DC flows there
set rx0 142.0
set res_pitch 2.0
set res_top 26.0
set halfvdd_y 27.2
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
set feed_y {0 19.8 1 21.2 2 23.4 3 33.3}
set feed_from {0 127.86 1 120.5 2 126.5 3 131.78}
for {set k 0} {$k < 4} {incr k} {
    lassign [chain [expr {$rx0 + $k * 8.0}] $rh_segments] start end
    set fy [dict get $feed_y $k]
    hwire metal3 $fy [dict get $feed_from $k] $start 0.6
    if {$k < 3} {
        stack $start $fy 2 3
        vwire metal2 $start $fy $res_top 0.36
    } else {
        stack $start $fy 3 4
        vwire metal4 $start $res_top $fy
        stack $start $res_top 2 4
    }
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

# SUPPLY RAILS
# The vss pin sits where the bank's return meets the decap; the rails feed
# the gate bias and the bank's feed resistors.
set decap_x 186.0
set right_edge [expr {$rd2_vss + 2.0}]
hwire metal3 -30 0.5 [expr {$decap_x + 4.0}] 0.8
hwire metal3 -32 0.5 $right_edge 0.8
pin vss metal6 [expr {$decap_x + 4.0}] 16.0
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

# TANK DECAP
source layout/tank_decap.tcl
tank_decap $decap_x -32.4
pin vddt metal7 [expr {$decap_x + 6.0}] 82.0

# WRITE
select top cell
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
