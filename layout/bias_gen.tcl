set out build/layout/bias_gen.gds

# SIZES
set width 134.0
set height 104.0

# HELPERS
cellname create bias_gen
load bias_gen
source layout/drawing.tcl

# Transistor without its own guard ring with its diffusion centred at x y;
# returns the x of its source and drain strips, left to right. The generator
# puts each strip on Metal1 and Metal2 over the whole finger and each gate
# contact w/2 + 0.22 um above (topc) or below (botc) the centre, with a Metal2
# pad 0.29 um high. With the contacts on one side only it centres the cell,
# not the diffusion, which moves the diffusion 0.095 um (0.1 um under the
# 0.3 um diffusion of a 0.15 um finger) away from the contacts.
proc mos {device x y w l nf args} {
    array set options {topc 1 botc 1}
    array set options $args
    set shift [expr {$w < 0.3 ? 0.1 : 0.095}]
    set offset [expr {($options(botc) - $options(topc)) * $shift}]
    place $device $x [expr {$y - $offset}] w $w l $l nf $nf guard 0 {*}$args
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $strips
}

# Metal2 of a gate pad stretched away from the device to length and a Via2
# at its far end; returns the via's y
proc gate_pad {x y w side length} {
    set near [expr {$y + $side * ($w / 2.0 + 0.075)}]
    set far [expr {$near + $side * $length}]
    rect metal2 [expr {$x - 0.1}] $near [expr {$x + 0.1}] $far
    set via [expr {$far - $side * 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$via - 0.1}] [expr {$x + 0.1}] [expr {$via + 0.1}]
    return $via
}

# Via2 column on a strip between y1 and y2
proc strip_via {x y1 y2} {
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    rect metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# strip's Metal2 carried on beyond the diffusion to y
proc strip_down {x from to} {
    rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $to
}

# dummy gate contact joined to the neighbouring outer strip in Metal1
proc dummy_gate {strip pad_edge y w side} {
    set top [expr {$y + $side * ($w / 2.0 + 0.325)}]
    set low [expr {$y + $side * ($w / 2.0 + 0.115)}]
    rect metal1 [expr {$strip - 0.15}] [expr {$y + $side * ($w / 2.0 - 0.2)}] [expr {$strip + 0.15}] $top
    rect metal1 [expr {$strip - 0.15}] $low $pad_edge $top
}

# Via2 on the gate contacts above and below a 10 um finger row, for the fingers first to last - 1
proc gate_vias {strips y first last} {
    for {set k $first} {$k < $last} {incr k} {
        set gx [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
        foreach side {1 -1} {
            set gy [expr {$y + $side * 5.22}]
            rect via2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
        }
    }
}

# tie ring (ptap or ntap) on the inside of a rectangle
proc tie_ring {tap x1 y1 x2 y2 {sides {b r t l}}} {
    foreach side $sides {
        switch $side {
            b {set box [list $x1 $y1 $x2 [expr {$y1 + 0.5}]]}
            t {set box [list $x1 [expr {$y2 - 0.5}] $x2 $y2]}
            l {set box [list $x1 $y1 [expr {$x1 + 0.5}] $y2]}
            r {set box [list [expr {$x2 - 0.5}] $y1 $x2 $y2]}
        }
        lassign $box a b c d
        rect $tap $a $b $c $d
        rect ${tap}c [expr {$a + 0.17}] [expr {$b + 0.17}] [expr {$c - 0.17}] [expr {$d - 0.17}]
        rect metal1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
}

# substrate tie ring on the inside of a rectangle
proc ptap_ring {x1 y1 x2 y2 {sides {b r t l}}} {
    tie_ring ptap $x1 $y1 $x2 $y2 $sides
}

# n-well over a rectangle with a well tie ring on its inside
proc ntap_ring {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    tie_ring ntap $x1 $y1 $x2 $y2
}

# SUPPLY RAILS
# vss along the bottom on a substrate tie, vdd along the top, Metal1 to
# Metal4 joined by arrays of cuts
set rail_left 5.0
set vss_rail {0.5 3.5}
set vdd_rail [list [expr {$height - 3.5}] [expr {$height - 0.5}]]
rect ptap $rail_left 0.8 $width 3.2
rect ptapc [expr {$rail_left + 0.2}] 1.0 [expr {$width - 0.2}] 3.0
foreach rail [list $vss_rail $vdd_rail] {
    lassign $rail low high
    rect metal1 $rail_left $low $width $high
    cuts 1 4 [expr {$rail_left + 0.1}] [expr {$low + 0.1}] [expr {$width - 0.1}] [expr {$high - 0.1}]
}
# pins in a gap between the cut patches
pin vss metal4 60.0 2.0
pin vdd metal4 60.0 [expr {$height - 2.0}]

# BETA MULTIPLIER MIRROR AND OUTPUT MIRROR
# Three rows of 2 um pMOS fingers in one well: MP1 and MP2 interdigitated in
# the middle row between dummy fingers, MP3 split over the rows above and
# below so that its centroid is theirs. Every gate is vp.
set px 80.0
set row_y {68.0 80.0 92.0}
set vn_column {50.4 51.6}
set vp_column {52.4 53.6}
set vbias_column {106.4 107.6}
set vdd_column {108.4 110.4}

foreach y [list [lindex $row_y 0] [lindex $row_y 2]] {
    set strips [mos sg13_lv_pmos $px $y 10 2 20 topc 1 botc 1]
    for {set k 0} {$k <= 20} {incr k} {
        set x [lindex $strips $k]
        if {$k % 2} {
            strip_via $x [expr {$y + 0.4}] [expr {$y + 4.3}]
        } else {
            strip_via $x [expr {$y - 4.3}] [expr {$y - 0.4}]
        }
    }
    rect metal3 56.0 [expr {$y - 4.4}] [lindex $vdd_column 1] [expr {$y - 0.3}]
    rect metal3 56.0 [expr {$y + 0.3}] [lindex $vbias_column 1] [expr {$y + 4.4}]
    cuts 3 4 [lindex $vdd_column 0] [expr {$y - 4.3}] [lindex $vdd_column 1] [expr {$y - 0.4}]
    cuts 3 4 [lindex $vbias_column 0] [expr {$y + 0.4}] [lindex $vbias_column 1] [expr {$y + 4.3}]
    gate_vias $strips $y 0 20
}

# Drain strips A (MP1, vn) and B (MP2, vp) in the order ABBAABBA; the
# fingers at both ends are dummies with their gates on vdd
set y [lindex $row_y 1]
set strips [mos sg13_lv_pmos $px $y 10 2 18 topc 1 botc 1]
set order {A B B A A B B A}
for {set k 0} {$k <= 18} {incr k} {
    set x [lindex $strips $k]
    if {$k % 2 || $k == 0 || $k == 18} {
        strip_via $x [expr {$y - 4.3}] [expr {$y - 1.8}]
    } elseif {[lindex $order [expr {$k / 2 - 1}]] eq "A"} {
        strip_via $x [expr {$y - 1.0}] [expr {$y + 1.0}]
    } else {
        strip_via $x [expr {$y + 1.8}] [expr {$y + 4.3}]
    }
}
rect metal3 56.0 [expr {$y - 4.4}] [lindex $vdd_column 1] [expr {$y - 1.7}]
rect metal3 [lindex $vn_column 0] [expr {$y - 1.1}] 101.6 [expr {$y + 1.1}]
rect metal3 [lindex $vp_column 0] [expr {$y + 1.7}] 101.6 [expr {$y + 4.4}]
cuts 3 4 [lindex $vdd_column 0] [expr {$y - 4.3}] [lindex $vdd_column 1] [expr {$y - 1.8}]
cuts 3 4 [lindex $vn_column 0] [expr {$y - 1.0}] [lindex $vn_column 1] [expr {$y + 1.0}]
cuts 3 4 [lindex $vp_column 0] [expr {$y + 1.8}] [lindex $vp_column 1] [expr {$y + 4.3}]
gate_vias $strips $y 1 17
foreach side {1 -1} {
    dummy_gate [lindex $strips 0] [expr {[lindex $strips 1] - 0.25}] $y 10 $side
    dummy_gate [lindex $strips 18] [expr {[lindex $strips 17] + 0.25}] $y 10 $side
}

# gate bars over the pads between the rows, out to the vp column
foreach {low high} {62.45 63.15  72.85 75.15  84.85 87.15  96.85 97.55} {
    rect metal3 [lindex $vp_column 0] $low 104.0 $high
    cuts 3 4 [lindex $vp_column 0] [expr {$low + 0.05}] [lindex $vp_column 1] [expr {$high - 0.05}]
}

# well ring, tied to the vdd buses on its right and to the vdd rail on top
ntap_ring 54.5 61.0 105.5 99.0
foreach y $row_y {
    cuts 1 3 105.05 [expr {$y - 4.2}] 105.4 [expr {$y - 2.0}]
}
rect metal1 60.0 98.6 100.0 [lindex $vdd_rail 0]

# K PAIR
# Every finger is a one-finger device with a diffusion of its own, in the order
# D B B A B B D (A MN1, B MN2, D dummies on vss), mirrored about MN1. Gate
# contacts on top only, so the sources leave downwards in Metal2: ns to its
# bus, vss straight into the rail.
set ky 12.0
set unit_pitch 2.68          ;# one-finger diffusions 1 um apart
set units {D B B A B B D}
set nd_strips {}
set ns_strips {}
set vss_strips {}
set gate_x {}
for {set k 0} {$k < 7} {incr k} {
    set x [expr {65.58 + ($k - 3) * $unit_pitch}]
    lassign [mos sg13_lv_nmos $x $ky 4 1 1 topc 1 botc 0] left right
    switch [lindex $units $k] {
        D {
            lappend vss_strips $left $right
            if {$k == 0} {
                dummy_gate $left [expr {$right - 0.25}] $ky 4 1
            } else {
                dummy_gate $right [expr {$left + 0.25}] $ky 4 1
            }
        }
        A {
            lappend vss_strips $left
            set mn1_drain $right
            lappend gate_x $x
        }
        B {
            if {$k < 3} {
                lappend ns_strips $left
                lappend nd_strips $right
            } else {
                lappend nd_strips $left
                lappend ns_strips $right
            }
            lappend gate_x $x
        }
    }
}

foreach x $vss_strips {
    strip_down $x $ky 3.3
}
foreach x $ns_strips {
    strip_down $x $ky 6.4
    strip_via $x 6.5 7.5
}
rect metal3 59.4 6.4 77.9 7.6
foreach x $nd_strips {
    strip_via $x [expr {$ky - 1.4}] [expr {$ky + 0.5}]
}
rect metal3 60.4 [expr {$ky - 1.5}] 70.8 [expr {$ky + 0.6}]

# vn: the gate bar, MN1's drain up into it
set gate_y [expr {$ky + 2.22}]
foreach x $gate_x {
    rect via2 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
}
rect metal3 [lindex $vn_column 0] [expr {$gate_y - 0.3}] 71.3 [expr {$gate_y + 0.35}]
cuts 3 4 [lindex $vn_column 0] [expr {$gate_y - 0.25}] [lindex $vn_column 1] [expr {$gate_y + 0.3}]
rect via2 [expr {$mn1_drain - 0.1}] [expr {$ky + 1.0}] [expr {$mn1_drain + 0.1}] [expr {$ky + 1.6}]
rect metal3 [expr {$mn1_drain - 0.15}] [expr {$ky + 0.9}] [expr {$mn1_drain + 0.15}] [expr {$gate_y}]

# RS from the ns bus to the rail
set rs_x 76.6
lassign [list [expr {$ky + 3.89}] [expr {$ky - 3.89}]] rs_top rs_bottom
place rppd $rs_x $ky w 0.5 l 7.3 bar 0 guard 0
rect metal1 [expr {$rs_x - 0.23}] 3.4 [expr {$rs_x + 0.23}] [expr {$rs_bottom + 0.1}]
rect metal2 [expr {$rs_x - 0.25}] [expr {$rs_bottom - 0.25}] [expr {$rs_x + 0.25}] [expr {$rs_bottom + 0.25}]
rect metal2 [expr {$rs_x - 0.25}] [expr {$rs_top - 0.25}] 77.8 [expr {$rs_top + 0.25}]
rect metal2 77.4 6.5 77.8 [expr {$rs_top + 0.25}]
rect via2 77.5 6.6 77.7 7.4

# CASCODE MC2
# sources on nd, tied down to the pair's drain bus in Metal4; drains on vp
set cx 65.58
set cy 22.0
set mc2 [mos sg13_lv_nmos $cx $cy 10 0.5 4 topc 1 botc 0]
foreach x $mc2 k {0 1 2 3 4} {
    if {$k % 2} {strip_via $x 22.4 26.4} else {strip_via $x 17.6 21.3}
}
rect metal3 63.6 17.5 67.6 21.4
rect metal3 [lindex $vp_column 0] 22.3 66.6 26.5
cuts 3 4 [lindex $vp_column 0] 22.4 [lindex $vp_column 1] 26.4
cuts 3 4 64.1 17.6 65.1 21.3
cuts 3 4 64.1 [expr {$ky - 1.3}] 65.1 [expr {$ky + 0.5}]
rect metal4 64.05 [expr {$ky - 1.35}] 65.15 21.35
foreach x {64.26 65.14 66.02 66.90} {
    gate_pad $x $cy 10 1 0.8
}
rect metal3 64.0 27.5 67.2 28.0
rect metal3 [expr {$cx - 0.2}] 27.5 [expr {$cx + 0.2}] 29.7
stack $cx 29.5 3 6

# START-UP INJECTION MST
set mst [mos sg13_lv_nmos 60.0 40.0 1 0.5 1 topc 1 botc 0]
strip_via [lindex $mst 1] 39.6 40.4
rect metal3 [lindex $vp_column 0] 39.5 60.6 40.5
cuts 3 4 [lindex $vp_column 0] 39.55 [lindex $vp_column 1] 40.45
strip_down [lindex $mst 0] 39.6 37.6
strip_via [lindex $mst 0] 37.7 38.3
rect metal3 [lindex $vn_column 0] 37.6 59.7 38.4
cuts 3 4 [lindex $vn_column 0] 37.65 [lindex $vn_column 1] 38.35
set startup_y [gate_pad 60.0 40.0 1 1 1.6]
rect metal3 59.8 [expr {$startup_y - 0.3}] 111.8 [expr {$startup_y + 0.3}]

ptap_ring 55.5 3.2 78.5 47.5 {l r t}

# REPLICA
# MR and MRC side by side, the replica node on a bus across both; MR's
# sources straight into the rail, MRC's drain down to vbias
set mr [mos sg13_lv_nmos 86.0 10.0 2 0.13 2 topc 1 botc 0]
set mrc [mos sg13_lv_nmos 92.0 10.0 2 0.13 2 topc 1 botc 0]
strip_down [lindex $mr 0] 10.0 3.3
strip_down [lindex $mr 2] 10.0 3.3
foreach x [list [lindex $mr 1] [lindex $mrc 0] [lindex $mrc 2]] {
    strip_via $x 9.25 10.75
}
rect metal3 85.9 9.15 92.61 10.85
strip_down [lindex $mrc 1] 10.0 6.0
strip_via [lindex $mrc 1] 6.1 8.5
rect metal3 91.9 6.0 [lindex $vbias_column 1] 8.6
cuts 3 4 [lindex $vbias_column 0] 6.05 [lindex $vbias_column 1] 8.55
foreach x {85.745 86.255} {gate_pad $x 10.0 2 1 0.8}
rect metal1 85.53 11.115 86.47 11.325
rect metal3 85.5 11.5 86.5 12.0
rect metal3 85.8 11.5 86.2 29.7
stack 86.0 29.5 3 6
foreach x {91.745 92.255} {gate_pad $x 10.0 2 1 0.8}
rect metal1 91.53 11.115 92.47 11.325
rect metal3 91.5 11.5 [lindex $vdd_column 1] 12.0
cuts 3 4 [lindex $vdd_column 0] 11.55 [lindex $vdd_column 1] 11.95

# START-UP PULL-DOWN MSN
set msn [mos sg13_lv_nmos 98.0 20.0 2 1 1 topc 1 botc 0]
strip_down [lindex $msn 0] 20.0 3.3
set x [lindex $msn 1]
strip_via $x 19.55 20.45
rect via3 [expr {$x - 0.1}] 19.7 [expr {$x + 0.1}] 20.3
rect metal4 [expr {$x - 0.2}] 19.5 [expr {$x + 0.2}] [expr {$startup_y + 0.3}]
rect via3 [expr {$x - 0.1}] [expr {$startup_y - 0.1}] [expr {$x + 0.1}] [expr {$startup_y + 0.1}]
set msn_gate [gate_pad 97.8 20.0 2 1 0.8]
rect metal3 97.6 [expr {$msn_gate - 0.2}] 98.0 29.7
stack 97.8 29.5 3 6

ptap_ring 80.0 3.2 105.5 47.5 {l r t}

# DETECTOR BRANCH
# MP4, MPS, MIP and MSP in one well beside the mirrors; MIN beside the rail
ntap_ring 113.5 61.0 131.0 99.0
rect metal1 114.0 98.6 130.5 [lindex $vdd_rail 0]

set mp4 [mos sg13_lv_pmos 118.0 88.0 10 0.5 1 topc 1 botc 0]
rect metal1 113.6 86.0 [expr {[lindex $mp4 0] + 0.15}] 90.0
strip_via [lindex $mp4 1] 87.4 88.6
rect metal3 118.34 87.3 123.845 88.7
set vpd_y [gate_pad 118.0 88.0 10 1 1.0]
rect metal3 117.8 [expr {$vpd_y - 0.2}] 118.2 98.65
stack 118.0 98.45 3 6

set mps [mos sg13_lv_pmos 124.0 88.0 2 0.13 1 topc 0 botc 1]
strip_via [lindex $mps 0] 87.4 88.6
strip_via [lindex $mps 1] 87.4 88.6
rect metal3 124.155 87.3 $width 88.7
pin ibias_det metal3 [expr {$width - 1.0}] 88.0
set enable_n_y [gate_pad 124.0 88.0 2 -1 1.0]

set mip [mos sg13_lv_pmos 124.0 76.0 0.5 0.13 1 topc 0 botc 1 viasrc 0 viadrn 0]
rect metal1 113.6 75.82 [expr {[lindex $mip 0] + 0.13}] 76.18
rect metal1 [expr {[lindex $mip 1] - 0.13}] 75.82 125.4 76.18
cuts 1 4 124.85 75.55 125.35 76.45
rect metal3 124.8 75.5 125.4 [expr {$enable_n_y + 0.2}]
rect metal3 123.9 [expr {$enable_n_y - 0.2}] 125.4 [expr {$enable_n_y + 0.2}]
set enable_y [gate_pad 124.0 76.0 0.5 -1 1.0]
rect metal3 123.9 [expr {$enable_y - 0.2}] 127.3 [expr {$enable_y + 0.2}]
stack 127.0 $enable_y 3 4

# MSP's gate on vss, brought down to the rail in Metal4
mos sg13_lv_pmos 122.0 67.0 0.15 10 1 topc 0 botc 1 viasrc 0 viadrn 0
set msp {116.78 127.22}     ;# 0.03 um further out than a wider finger's strips
rect metal1 [expr {[lindex $msp 0] - 0.4}] 66.92 [lindex $msp 0] 67.08
rect metal1 113.6 66.6 [expr {[lindex $msp 0] - 0.2}] 67.4
rect metal1 [lindex $msp 1] 66.92 128.6 67.08
rect metal1 127.6 66.5 128.6 67.5
cuts 1 3 127.7 66.6 128.5 67.4
rect metal3 127.65 64.2 128.55 67.45
rect metal3 111.2 64.2 128.55 64.9
rect metal4 111.2 [expr {$startup_y - 0.3}] 111.8 64.9
cuts 3 4 111.25 [expr {$startup_y - 0.25}] 111.75 [expr {$startup_y + 0.25}]
cuts 3 4 111.25 64.25 111.75 64.85
rect via2 121.9 66.6 122.1 66.8
stack 122.0 66.7 3 4
rect metal4 121.8 3.3 122.2 66.9
rect via3 121.9 3.0 122.1 3.2

set min [mos sg13_lv_nmos 124.0 10.0 0.3 0.13 1 topc 1 botc 0 viasrc 0 viadrn 0]
rect metal1 [expr {[lindex $min 0] - 0.13}] 3.4 [expr {[lindex $min 0] + 0.13}] 10.08
rect metal1 [expr {[lindex $min 1] - 0.13}] 8.8 [expr {[lindex $min 1] + 0.13}] 10.08
rect metal1 [expr {[lindex $min 1] - 0.13}] 8.0 125.6 8.8
cuts 1 4 124.9 8.1 125.5 8.7
rect metal4 125.0 8.1 125.4 76.45
cuts 3 4 124.95 75.6 125.35 76.4
set min_gate [gate_pad 124.0 10.0 0.3 1 0.8]
rect metal3 123.9 [expr {$min_gate - 0.2}] $width [expr {$min_gate + 0.2}]
stack 127.0 $min_gate 3 4
rect metal4 126.8 $min_gate 127.2 $enable_y
pin det_en metal3 [expr {$width - 1.0}] $min_gate
ptap_ring 119.5 3.2 131.0 16.0 {l r t}

# DETECTOR FILTER
# RISO along the left edge from vp (bottom) to vpd (top); CISO's top plate
# on vpd, its bottom plate up into the vdd rail
set riso_x 2.0
place rppd $riso_x 53.0 w 0.5 l 96 bar 0 guard 0
set riso_bottom [expr {53.0 - 48.24}]
set riso_top [expr {53.0 + 48.24}]
foreach y [list $riso_bottom $riso_top] {
    rect metal2 [expr {$riso_x - 0.25}] [expr {$y - 0.25}] [expr {$riso_x + 0.25}] [expr {$y + 0.25}]
}
rect via2 [expr {$riso_x - 0.1}] [expr {$riso_bottom - 0.1}] [expr {$riso_x + 0.1}] [expr {$riso_bottom + 0.1}]
rect metal3 1.75 4.4 [lindex $vp_column 1] 5.1
cuts 3 4 [lindex $vp_column 0] 4.45 [lindex $vp_column 1] 5.05
stack $riso_x $riso_top 2 6

set ciso_y 78.0
place cap_cmim 26.0 $ciso_y w 36 l 36
rect metal6 8.2 95.0 43.8 97.5
rect metal6 1.05 97.5 119.0 99.5
rect metal6 1.05 97.5 2.95 102.19
rect metal5 7.4 96.0 44.6 [expr {[lindex $vdd_rail 1] - 0.05}]
cuts 4 5 8.0 [expr {[lindex $vdd_rail 0] + 0.1}] 44.0 [expr {[lindex $vdd_rail 1] - 0.1}]

# BIAS DECOUPLING CB
# top plate on vbias, out to the vbias column in a TopMetal1 strap; bottom
# plate down into the vss rail
place cap_cmim 26.0 30.0 w 39 l 39
rect metal6 44.0 28.5 [lindex $vbias_column 1] 33.5
cuts 4 6 [lindex $vbias_column 0] 28.9 [lindex $vbias_column 1] 33.1
rect metal5 5.9 [expr {[lindex $vss_rail 0] + 0.05}] 46.1 10.5
cuts 4 5 6.0 [expr {[lindex $vss_rail 0] + 0.1}] 46.0 [expr {[lindex $vss_rail 1] - 0.1}]
pin vbias metal6 60.0 31.0

# COLUMNS
rect metal4 [lindex $vn_column 0] [expr {$gate_y - 0.3}] [lindex $vn_column 1] [expr {[lindex $row_y 1] + 1.1}]
rect metal4 [lindex $vp_column 0] 4.4 [lindex $vp_column 1] 97.55
rect metal4 [lindex $vbias_column 0] 6.0 [lindex $vbias_column 1] [expr {[lindex $row_y 2] + 4.4}]
rect metal4 [lindex $vdd_column 0] 11.5 [lindex $vdd_column 1] [expr {[lindex $vdd_rail 1] - 0.05}]

# NET NAMES
# Inner nets are labelled too, so the extracted netlist keeps the schematic's names for probes
foreach {name layer x y} [list vp metal4 53.0 50.0  vn metal4 51.0 50.0  nd metal3 62.5 11.0 \
        ns metal3 72.0 7.0  startup metal3 80.0 $startup_y  replica metal3 89.0 9.6 \
        vpd metal6 60.0 98.5  detector_source metal3 121.0 88.0  det_en_n metal4 125.2 40.0] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.4 0 0 0 c $layer
}

# WRITE
select top cell
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
