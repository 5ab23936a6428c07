# SIZES
set axis 100.0               ;# the hold caps, feed resistors and switches mirror about x = axis
set hold_side 11.55
set hold_pitch 14.0
set cap_y 10.0
set n_row 22.5
set p_row 29.0
set vss_rail 17.5
set vdd_rail 35.6
set iso_x 40.0
set iso_y 48.0

set out build/layout/peak_detector.gds

# HELPERS
cellname create peak_detector
load peak_detector
source layout/drawing.tcl

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# Transistor with its guard ring. Returns the strip x list, the gate pad
# offset and the ring's half width and half height (centre lines).
proc mos {device x y w l nf args} {
    place $device $x $y w $w l $l nf $nf guard 1 {*}$args
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$x - $half + $j * $pitch}]
    }
    return [list $strips [expr {$w / 2.0 + 0.22}] [expr {$half + 0.51}] [expr {$w / 2.0 + 0.59}]]
}

# via from a generator strip's metal2 to metal3
proc strip_via {x y} {
    via_pad 2 $x $y
    rect metal3 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
}

# cut between metal k and k + 1 with both metals 0.05 around it
proc via_pad {k x y} {
    rect via$k [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect metal$k [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect metal[expr {$k + 1}] [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}

# strip of a short device (no generator strip vias): via1 at its centre and
# metal2 out sideways to x_to, then up to metal3
proc short_strip {x y x_to} {
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    set far [expr {$x_to > $x ? 0.3 : -0.3}]
    rect metal2 [expr {min($x,$x_to+$far)-0.15}] [expr {$y-0.105}] [expr {max($x,$x_to+$far)+0.15}] [expr {$y+0.105}]
    rect metal3 [expr {$x_to-0.15}] [expr {$y-0.25}] [expr {$x_to+0.15}] [expr {$y+0.25}]
    rect via2 [expr {$x_to-0.1}] [expr {$y-0.1}] [expr {$x_to+0.1}] [expr {$y+0.1}]
}

# metal1 from a strip to the guard ring beside it, where the strip's net is the ring's
proc ring_bridge {strip_x ring_x y {h 0.1}} {
    rect metal1 [expr {min($strip_x,$ring_x)}] [expr {$y-$h}] [expr {max($strip_x,$ring_x)}] [expr {$y+$h}]
}

# metal1 from a guard ring's centre line straight to a rail, with cuts up to metal3 there
proc ring_tie {x ring_y rail_y} {
    rect metal1 [expr {$x-0.15}] $ring_y [expr {$x+0.15}] $rail_y
    stack $x $rail_y 1 3
}

# Unused gate pads of small devices get Metal2 to the minimum area (M2.d),
# grown away from the device.
proc pad_fill {x y dir} {
    rect metal2 [expr {$x-0.2}] [expr {$y-0.145*$dir}] [expr {$x+0.2}] [expr {$y+0.45*$dir}]
}

proc mim {x y side} {
    place cap_cmim $x $y w $side l $side
}

# rppd laid horizontally; returns the x of its left and right pads
proc hresistor {x y length} {
    set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $length bar 0 guard 0]
    box 0 0 0 0
    getcell $cell 90 child 0 0 parent ${x}um ${y}um
    set pad [expr {$length / 2.0 + 0.24}]
    return [list [expr {$x - $pad}] [expr {$x + $pad}]]
}

# dummy MIM: the top plate joins the bottom plate through a tab on side dx
proc dummy_mim {x y side dx} {
    mim $x $y $side
    set top [expr {$side / 2.0 - 0.2}]
    set plate [expr {$side / 2.0 + 0.6}]
    rect metal6 [expr {$x + $dx * ($top - 0.4)}] [expr {$y - 1}] [expr {$x + $dx * ($plate + 2.1)}] [expr {$y + 1}]
    rect metal5 [expr {$x + $dx * ($plate - 0.1)}] [expr {$y - 1}] [expr {$x + $dx * ($plate + 2.0)}] [expr {$y + 1}]
    rect via5 [expr {$x + $dx * ($plate + 1.16)}] [expr {$y - 0.31}] [expr {$x + $dx * ($plate + 1.78)}] [expr {$y + 0.31}]
}

# HOLD CAPS
# CHA and CHB side by side about the axis with a dummy on each outer side,
# all four bottom plates on one Metal5 vss plate
set plate_half [expr {$hold_side / 2.0 + 0.6}]
set top_half [expr {$hold_side / 2.0 - 0.2}]
dummy_mim [expr {$axis - 1.5 * $hold_pitch}] $cap_y $hold_side -1
mim [expr {$axis - 0.5 * $hold_pitch}] $cap_y $hold_side
mim [expr {$axis + 0.5 * $hold_pitch}] $cap_y $hold_side
dummy_mim [expr {$axis + 1.5 * $hold_pitch}] $cap_y $hold_side 1
set caps_left [expr {$axis - 1.5 * $hold_pitch - $plate_half}]
set caps_right [expr {$axis + 1.5 * $hold_pitch + $plate_half}]
rect metal5 $caps_left 0.4 $caps_right [expr {$cap_y + $plate_half}]
cuts 3 5 [expr {$caps_left + 0.5}] 0.45 [expr {$caps_right - 0.5}] 1.55
foreach {x1 x2} [list [expr {$caps_left + 0.5}] [expr {$axis - 4.5}] [expr {$axis + 4.5}] [expr {$caps_right - 0.5}]] {
    rect metal5 $x1 [expr {$cap_y + $plate_half}] $x2 [expr {$vss_rail + 0.4}]
    cuts 3 5 $x1 [expr {$vss_rail - 0.6}] $x2 [expr {$vss_rail + 0.35}]
}
hwire metal3 $vss_rail [expr {$caps_left + 3.0}] [expr {$caps_right - 0.5}] 0.8

# SWITCHES
# From the axis outwards: the reset pair, the track pair and the feed
# resistor; neighbouring devices share their guard rings. Every strip is
# named by its side: outer is away from the axis. The hold strips of N and P
# share metal3 columns. The feed reaches the P strip round the outside and
# rlev joins the two sides in each row, so that no column of either runs
# beside a hold column: those couplings cost 0.04 mV of held step.
set n_gate [expr {$n_row - 1.22}]
set p_gate [expr {$p_row + 2.22}]
set hold_bar [expr {$n_row + 2.7}]
set feed_res [expr {$n_row + 2.165}]
set src_bar [expr {$n_row + 4.33}]
foreach side {-1 1} name {a b} {
    set reset_x [expr {$axis + $side * 0.765}]
    set track_x [expr {$axis + $side * 2.295}]
    foreach x [list $reset_x $track_x] {
        mos sg13_lv_nmos $x $n_row 2 0.13 1
        mos sg13_lv_pmos $x $p_row 4 0.13 1
        foreach sx [list [expr {$x - 0.255}] [expr {$x + 0.255}]] {
            strip_via $sx $n_row
            strip_via $sx $p_row
        }
        pad_fill $x [expr {$n_row + 1.22}] 1
        pad_fill $x [expr {$p_row - 2.22}] -1
        ring_tie [expr {$x + 0.5}] [expr {$n_row - 1.59}] $vss_rail
        ring_tie [expr {$x + 0.5}] [expr {$p_row + 2.59}] $vdd_rail
    }
    set feed_x [expr {$track_x + $side * 0.255}]
    set track_in [expr {$track_x - $side * 0.255}]
    set reset_out [expr {$reset_x + $side * 0.255}]
    set rlev_x($name) [expr {$reset_x - $side * 0.255}]

    # hold: track inner and reset outer strips, and the cap's top plate
    # through a TopMetal1 tab beside the axis
    set tab_x [expr {$axis + $side * 2.1}]
    hwire metal4 $hold_bar $track_in $reset_out
    foreach sx [list $track_in $reset_out] {
        vwire metal3 $sx $n_row $p_row 0.2
        rect via3 [expr {$sx-0.1}] [expr {$hold_bar-0.1}] [expr {$sx+0.1}] [expr {$hold_bar+0.1}]
    }
    set tab_y [expr {$cap_y + $plate_half + 2.0}]
    rect metal6 [expr {$tab_x - 0.95}] [expr {$cap_y + $top_half - 1.0}] [expr {$tab_x + 0.95}] [expr {$tab_y + 0.95}]
    stack $tab_x $tab_y 4 6
    vwire metal4 $tab_x $tab_y $hold_bar
    pin hold_$name metal6 $tab_x $tab_y

    # feed resistor beside the track pair, its lower pad on the feed strips
    set res_x [expr {$axis + $side * 4.4}]
    place rppd $res_x $feed_res w 0.5 l 3.85 bar 0 guard 0
    via_pad 2 $res_x $n_row
    rect metal2 [expr {$res_x-0.2}] [expr {$n_row-0.2}] [expr {$res_x+0.2}] [expr {$n_row+0.2}]
    hwire metal3 $n_row $res_x $feed_x
    set feed_turn [expr {$feed_x + $side * 0.95}]
    hwire metal3 $p_row $feed_x $feed_turn
    vwire metal3 $feed_turn $n_row $p_row
    stack $res_x $src_bar 2 5
    set src_end($name) $res_x

    # gates: N from below on metal3, P from above
    set gate_track($name) [list [expr {$n_row - 2.6}] [expr {$n_row - 3.3}]]
    foreach x [list $track_x $reset_x] y $gate_track($name) {
        vwire metal2 $x $n_gate $y 0.2
        via_pad 2 $x $y
    }
}
foreach y [list $n_row $p_row] {
    hwire metal3 $y $rlev_x(a) $rlev_x(b)
    rect via3 [expr {$axis-0.1}] [expr {$y-0.1}] [expr {$axis+0.1}] [expr {$y+0.1}]
}

# P gates: the A side's inverted controls run left at their own height, the
# B side's cross the whole section above them to the bleed chain
set n_tracks {track_a_n 32.4 reset_a_n 33.2 track_b_n 34.0 reset_b_n 34.8}
foreach {net x} [list track_a_n [expr {$axis - 2.295}] reset_a_n [expr {$axis - 0.765}] \
                     reset_b_n [expr {$axis + 0.765}] track_b_n [expr {$axis + 2.295}]] {
    set y [dict get $n_tracks $net]
    vwire metal2 $x $p_gate $y 0.2
    via_pad 2 $x $y
}

# CONTROL INVERTERS
# Each side's track and reset inverters stand outside its switches. Their
# inputs come up from the N-gate tracks on metal4, and their outputs go to
# the P-gate tracks.
proc inverter {x side gate_y out_y} {
    global n_row p_row vss_rail vdd_rail
    mos sg13_lv_nmos $x $n_row 0.5 0.13 1 viasrc 0 viadrn 0
    mos sg13_lv_pmos $x $p_row 1 0.13 1
    pad_fill $x [expr {$n_row - 0.47}] -1
    pad_fill $x [expr {$p_row + 0.72}] 1
    set outer [expr {$x + $side * 0.255}]
    set inner [expr {$x - $side * 0.255}]
    set out_x [expr {$x + $side * 0.75}]

    # input
    vwire metal2 $x [expr {$n_row + 0.47}] [expr {$p_row - 0.72}] 0.2
    set mid [expr {($n_row + $p_row) / 2.0 + 0.35}]
    stack $x $mid 2 4
    vwire metal4 $x $mid $gate_y
    stack $x $gate_y 3 4

    # output
    short_strip $outer $n_row $out_x
    strip_via $outer $p_row
    hwire metal3 $p_row $outer $out_x 0.3
    vwire metal3 $out_x $n_row $out_y

    # supplies
    ring_bridge $inner [expr {$x - $side * 0.765}] $n_row
    ring_bridge $inner [expr {$x - $side * 0.765}] $p_row
    set tie [expr {$x - $side * 0.5}]
    ring_tie $tie [expr {$n_row - 0.84}] $vss_rail
    ring_tie $tie [expr {$p_row + 1.09}] $vdd_rail
    return $out_x
}

foreach side {-1 1} name {a b} {
    lassign $gate_track($name) track_y reset_y
    set track_inv [expr {$axis + $side * 6.7}]
    set reset_inv [expr {$axis + $side * 10.0}]
    set track_out [inverter $track_inv $side $track_y [dict get $n_tracks track_${name}_n]]
    set reset_out [inverter $reset_inv $side $reset_y [dict get $n_tracks reset_${name}_n]]
    hwire metal3 $track_y $track_inv [expr {$axis + $side * 2.295}]
    hwire metal3 $reset_y $reset_inv [expr {$axis + $side * 0.765}]
    hwire metal3 [dict get $n_tracks track_${name}_n] $track_out [expr {$axis + $side * 2.295}]
    hwire metal3 [dict get $n_tracks reset_${name}_n] $reset_out [expr {$axis + $side * 0.765}]
    set inv_out(track_$name) $track_out
    set inv_out(reset_$name) $reset_out
    pin track_$name metal3 [expr {$axis + $side * 5.0}] $track_y
    pin reset_$name metal3 [expr {$axis + $side * 5.0}] $reset_y
}

# SOURCE BLEED
# MBL1 to MBL4 in series from src, sharing guard rings, then MBLS to vss
set bleed_x {86.09 84.56 83.03 81.5}
set bleed_gates {track_a_n track_b_n reset_a_n reset_b_n}
foreach x $bleed_x net $bleed_gates {
    mos sg13_lv_nmos $x $n_row 1 0.13 1
    pad_fill $x [expr {$n_row - 0.72}] -1
    set y [dict get $n_tracks $net]
    vwire metal2 $x [expr {$n_row + 0.72}] $y 0.2
    via_pad 2 $x $y
    ring_tie [expr {$x + 0.5}] [expr {$n_row - 1.09}] $vss_rail
    foreach sx [list [expr {$x - 0.255}] [expr {$x + 0.255}]] {
        strip_via $sx $n_row
    }
}
for {set k 0} {$k < 3} {incr k} {
    hwire metal3 $n_row [expr {[lindex $bleed_x $k] - 0.255}] [expr {[lindex $bleed_x [expr {$k + 1}]] + 0.255}] 0.2
}
set bleed_src [expr {[lindex $bleed_x 0] + 0.255}]
rect via2 [expr {$bleed_src-0.1}] [expr {$n_row-0.1}] [expr {$bleed_src+0.1}] [expr {$n_row+0.1}]
rect via3 [expr {$bleed_src-0.1}] [expr {$n_row-0.1}] [expr {$bleed_src+0.1}] [expr {$n_row+0.1}]
rect metal3 [expr {$bleed_src-0.1}] [expr {$n_row-0.3}] [expr {$bleed_src+0.1}] [expr {$n_row+0.3}]
stack $bleed_src $n_row 4 5
vwire metal5 $bleed_src $n_row $src_bar 1.0
hwire metal5 $src_bar $bleed_src $src_end(b) 1.0
via_pad 3 [lindex $bleed_x 0] 32.4
rect metal3 [expr {[lindex $bleed_x 0] - 0.15}] 32.1 [expr {[lindex $bleed_x 0] + 0.15}] 32.7
hwire metal4 32.4 [lindex $bleed_x 0] $inv_out(track_a)
rect via3 [expr {$inv_out(track_a)-0.1}] [expr {32.4-0.1}] [expr {$inv_out(track_a)+0.1}] [expr {32.4+0.1}]
hwire metal3 33.2 [lindex $bleed_x 2] $inv_out(reset_a)
hwire metal3 34.0 [lindex $bleed_x 1] $inv_out(track_b)
hwire metal3 34.8 [lindex $bleed_x 3] $inv_out(reset_b)

set mbls_x 78.3
set mbls_y 25.0
mos sg13_lv_nmos $mbls_x $mbls_y 8 1 1
strip_via [expr {$mbls_x + 0.69}] $n_row
hwire metal3 $n_row [expr {$mbls_x + 0.69}] [expr {[lindex $bleed_x end] - 0.255}] 0.2
ring_bridge [expr {$mbls_x - 0.69}] [expr {$mbls_x - 1.2}] $mbls_y
ring_tie [expr {$mbls_x + 0.5}] [expr {$mbls_y - 4.59}] $vss_rail

# FOLLOWER AND REPLICAS
# MR, MF and MR2 each sit in an isolated p-well tied to its source. One deep
# n-well lies under all three, with an n-well strip between neighbours. Every
# finger is 5 um by 0.25 um, and every well holds a dummy finger at each end,
# tied to the strip beside it.
set iso_margin 0.6
set mf_half [expr {0.945 + 0.51 + 0.15 + $iso_margin}]
set mr_half [expr {1.26 + 0.51 + 0.15 + $iso_margin}]
set iso_step [expr {$mf_half + 1.0 + $mr_half}]
set iso_box_x [expr {$mf_half + 1.0 + 2 * $mr_half + 0.365}]
set iso_box_y [expr {3.09 + 0.15 + $iso_margin + 0.365}]
box [expr {$iso_x - $iso_box_x}]um [expr {$iso_y - $iso_box_y}]um [expr {$iso_x + $iso_box_x}]um [expr {$iso_y + $iso_box_y}]um
sg13g2::deep_nwell_draw
# the deep n-well under the whole n-well ring (nmosi.d)
rect dnwell [expr {$iso_x - $iso_box_x - 0.425}] [expr {$iso_y - $iso_box_y - 0.425}] \
    [expr {$iso_x + $iso_box_x + 0.425}] [expr {$iso_y + $iso_box_y + 0.425}]
foreach side {-1 1} {
    set sx [expr {$iso_x + $side * ($mf_half + 0.5)}]
    rect nwell [expr {$sx - 0.5}] [expr {$iso_y - $iso_box_y}] [expr {$sx + 0.5}] [expr {$iso_y + $iso_box_y}]
}
set source_bus [expr {$iso_y - 0.9}]
set drain_bus [expr {$iso_y + 0.9}]
set gate_top [expr {$iso_y + 2.72}]
set gate_bottom [expr {$iso_y - 2.72}]

# one well's device, its outer strips on the ring and its end gates dummies
proc iso_device {x nf} {
    global iso_y source_bus drain_bus gate_top gate_bottom
    lassign [mos sg13_lv_nmos $x $iso_y 5 0.25 $nf] strips
    set ring [expr {$nf * 0.315 + 0.51}]
    ring_bridge [lindex $strips 0] [expr {$x - $ring}] $iso_y
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
        lappend gates $gx
        pad_fill $gx $gate_bottom -1
    }
    # dummy gates to their outer strips through the lower gate pads
    set left [lindex $strips 0]
    set right [lindex $strips end]
    rect metal1 [expr {$left - 0.13}] [expr {$gate_bottom - 0.105}] [lindex $gates 0] [expr {$iso_y - 2.4}]
    rect metal1 [lindex $gates end] [expr {$gate_bottom - 0.105}] [expr {$right + 0.13}] [expr {$iso_y - 2.4}]
    pad_fill [lindex $gates 0] $gate_top 1
    pad_fill [lindex $gates end] $gate_top 1
    return [list $strips $gates]
}

set mr_x [expr {$iso_x - $iso_step}]
set mr2_x [expr {$iso_x + $iso_step}]
lassign [iso_device $mr_x 4] mr_strips mr_gates
lassign [iso_device $iso_x 3] mf_strips mf_gates
lassign [iso_device $mr2_x 4] mr2_strips mr2_gates
foreach strips [list $mr_strips $mr2_strips] x [list $mr_x $mr2_x] {
    ring_bridge [lindex $strips end] [expr {$x + 1.77}] $iso_y
}

# MR: ref on the outer strips and the ring, vgate on the middle one
foreach k {0 1 3 4} {strip_via [lindex $mr_strips $k] $source_bus}
hwire metal3 $source_bus 29.9 [lindex $mr_strips 4] 0.6
strip_via [lindex $mr_strips 2] $drain_bus
hwire metal2 $gate_top [lindex $mr_gates 1] [lindex $mr_gates 2] 0.29
rect via2 [expr {$mr_x-0.1}] [expr {$gate_top-0.1}] [expr {$mr_x+0.1}] [expr {$gate_top+0.1}]
vwire metal3 $mr_x $drain_bus 51.8 0.3

# MR2: rlev on the outer strips, vdd on the middle one
foreach k {0 1 3 4} {strip_via [lindex $mr2_strips $k] $source_bus}
hwire metal3 $source_bus [lindex $mr2_strips 0] 47.9 0.6
strip_via [lindex $mr2_strips 2] $drain_bus
hwire metal2 $gate_top [lindex $mr2_gates 1] [lindex $mr2_gates 2] 0.29
rect via2 [expr {$mr2_x-0.1}] [expr {$gate_top-0.1}] [expr {$mr2_x+0.1}] [expr {$gate_top+0.1}]
vwire metal3 $mr2_x $gate_top 51.8 0.3

# MF: src on the left strips and the ring, vdd on the right ones
foreach k {0 1} {strip_via [lindex $mf_strips $k] $source_bus}
foreach k {2 3} {strip_via [lindex $mf_strips $k] $drain_bus}
hwire metal3 $source_bus [lindex $mf_strips 0] [lindex $mf_strips 1] 0.6
hwire metal3 $drain_bus [lindex $mf_strips 2] [lindex $mr2_strips 2] 0.6
# MF's gate: the cut stack stands above the pad, clear of the strips
set mf_gate [lindex $mf_gates 1]
rect metal2 [expr {$mf_gate - 0.1}] $gate_top [expr {$mf_gate + 0.1}] [expr {$gate_top + 0.6}]
stack $mf_gate [expr {$gate_top + 0.45}] 2 4

# vgate across the replicas' gates
hwire metal3 51.8 27.9 $mr2_x

# src from MF's sources to the Metal5 trunk
set trunk_x 52.0
stack 39.4 $source_bus 3 5
hwire metal5 $source_bus 39.4 $trunk_x 0.8
vwire metal5 $trunk_x $src_bar 50.5 1.0
hwire metal5 $src_bar $trunk_x $bleed_src 1.0

# vdd to the rail, and the deep n-well's ring on the way
set vdd_x 43.0
rect via3 [expr {$vdd_x-0.1}] [expr {$drain_bus-0.1}] [expr {$vdd_x+0.1}] [expr {$drain_bus+0.1}]
vwire metal4 $vdd_x $drain_bus $vdd_rail
set iso_ring [expr {$iso_y - $iso_box_y - 0.03}]
stack $vdd_x $iso_ring 1 4
rect via3 [expr {$vdd_x-0.1}] [expr {$vdd_rail-0.1}] [expr {$vdd_x+0.1}] [expr {$vdd_rail+0.1}]

# rlev from MR2's sources along metal3 to the axis
set rlev_y 44.0
vwire metal3 47.9 $source_bus $rlev_y 0.3
hwire metal3 $rlev_y 47.9 $axis 0.3
stack $axis $rlev_y 3 4

# REPLICA DIODES AND THE PULL-DOWN
# MD and MD2 diode-connected on the replicas' sources, MNF's drain on src
set vss_top 41.0
proc diode {x y to_x} {
    global vss_top
    mos sg13_lv_nmos $x $y 0.5 2 1 viasrc 0 viadrn 0
    set drain [expr {$x + ($to_x > $x ? 1.19 : -1.19)}]
    set source [expr {$x - ($to_x > $x ? 1.19 : -1.19)}]
    set edge [expr {$drain > $x ? 1.0 : -1.0}]
    rect metal1 [expr {$x + $edge * 0.5}] [expr {$y + 0.1}] [expr {$drain + $edge * 0.13}] [expr {$y + 0.5}]
    short_strip $drain $y $to_x
    ring_bridge $source [expr {$source + ($source > $x ? 0.51 : -0.51)}] $y
    ring_tie [expr {$x + 0.5}] [expr {$y - 0.84}] $vss_top
}
diode 28.0 46.0 29.9
vwire metal3 29.9 46.0 $source_bus 0.3
diode 52.0 46.0 51.1
vwire metal3 51.1 46.0 $rlev_y 0.3

set mnf_x 56.0
mos sg13_lv_nmos $mnf_x $iso_y 1 1 1
strip_via [expr {$mnf_x - 0.69}] $iso_y
hwire metal3 $iso_y $trunk_x [expr {$mnf_x - 0.69}]
stack $trunk_x $iso_y 3 5
ring_bridge [expr {$mnf_x + 0.69}] [expr {$mnf_x + 1.2}] $iso_y
ring_tie [expr {$mnf_x + 0.5}] [expr {$iso_y - 1.09}] $vss_top
set mnf_gate [expr {$iso_y - 0.72}]
rect via2 [expr {$mnf_x-0.1}] [expr {$mnf_gate-0.1}] [expr {$mnf_x+0.1}] [expr {$mnf_gate+0.1}]
rect via3 [expr {$mnf_x-0.1}] [expr {$mnf_gate-0.1}] [expr {$mnf_x+0.1}] [expr {$mnf_gate+0.1}]
rect metal3 [expr {$mnf_x-0.15}] [expr {$mnf_gate-0.3}] [expr {$mnf_x+0.15}] [expr {$mnf_gate+0.3}]

# GATE FEED
# RG in two 19 um pieces joined at their left ends. The right ends are the
# gate (upper) and vgate (lower), beside MF and MR.
set rg_x 23.0
set rg_vgate 55.5
set rg_gate 57.5
lassign [hresistor $rg_x $rg_vgate 19.0] rg_left rg_right
hresistor $rg_x $rg_gate 19.0
vwire metal2 $rg_left $rg_vgate $rg_gate 0.3
via_pad 2 $rg_right $rg_vgate
rect metal2 [expr {$rg_right-0.2}] [expr {$rg_vgate-0.2}] [expr {$rg_right+0.2}] [expr {$rg_vgate+0.2}]
vwire metal3 $rg_right $rg_vgate 51.8 0.3
via_pad 2 $rg_right $rg_gate
rect metal2 [expr {$rg_right-0.2}] [expr {$rg_gate-0.2}] [expr {$rg_right+0.2}] [expr {$rg_gate+0.2}]
hwire metal3 $rg_gate $rg_right $iso_x 0.3

# CAPACITORS ON THE TANK EDGE
# CC sits on the top edge right over MF. Its bottom plate is the tank, with
# the tank pin on it at the edge; its top plate is the gate and comes down a
# TopMetal1 tab to MF, so the gate keeps no plate over the substrate.
set cc_side 15.0
set cc_y [expr {80.6 - $cc_side / 2.0 - 0.6}]
mim $iso_x $cc_y $cc_side
rect metal5 [expr {$iso_x - 2.0}] 79.4 [expr {$iso_x + 2.0}] 80.6
pin tank metal5 $iso_x 80.0
set gate_stack [expr {$gate_top + 2.3}]
rect metal6 [expr {$iso_x - 0.95}] [expr {$gate_stack - 0.95}] [expr {$iso_x + 0.95}] [expr {$cc_y - $cc_side / 2.0 + 1.2}]
stack $iso_x $gate_stack 4 6
vwire metal4 $iso_x [expr {$gate_top + 0.45}] $gate_stack
stack $iso_x $rg_gate 3 6

# CG beside CC, its top plate down a TopMetal1 tab to the vgate line
set cg_side 18.0
set cg_x 20.0
set cg_y [expr {80.6 - $cg_side / 2.0 - 0.6}]
mim $cg_x $cg_y $cg_side
set cg_tab 27.9
rect metal6 [expr {$cg_tab - 0.95}] 51.85 [expr {$cg_tab + 0.95}] [expr {$cg_y - $cg_side / 2.0 + 1.0}]
stack $cg_tab 52.8 3 6
vwire metal3 $cg_tab 52.8 51.8 0.3

# CS and CR, src and rlev leaving their top plates on TopMetal1 tabs
set big_side 25.8
set big_y [expr {80.6 - $big_side / 2.0 - 0.6}]
set big_plate [expr {$big_side / 2.0 + 0.6}]
set big_top [expr {$big_side / 2.0 - 0.2}]
set cs_x 63.5
set cr_x 91.5
mim $cs_x $big_y $big_side
mim $cr_x $big_y $big_side
foreach tab_x [list $trunk_x $axis] {
    rect metal6 [expr {$tab_x - 0.95}] 49.55 [expr {$tab_x + 0.95}] [expr {$big_y - $big_top + 1.0}]
    stack $tab_x 50.5 4 6
}
vwire metal4 $axis 50.5 $n_row

# BOTTOM PLATES TO VSS
# CG, CS and CR share one Metal5 net. A strip under CC joins CG to CS, CS
# joins CR, and the net reaches the upper vss rail from CG and the hold
# caps' plate from CR.
set cg_plate [expr {$cg_side / 2.0 + 0.6}]
rect metal5 [expr {$cg_x + $cg_plate - 0.1}] 58.5 [expr {$cs_x - $big_plate + 0.1}] 59.8
rect metal5 [expr {$cs_x + $big_plate - 0.1}] [expr {$big_y - $big_plate}] [expr {$cr_x - $big_plate + 0.1}] [expr {$big_y + $big_plate}]
rect metal5 10.5 $vss_top 12.5 [expr {$cg_y - $cg_plate + 0.1}]
cuts 3 5 10.6 [expr {$vss_top - 0.35}] 12.4 [expr {$vss_top + 0.35}]
set strap_x 121.0
rect metal5 [expr {$cr_x + $big_plate - 0.1}] [expr {$big_y - $big_plate}] [expr {$strap_x + 3.0}] [expr {$big_y - $big_plate + 3.0}]
rect metal5 $strap_x [expr {$vss_rail}] [expr {$strap_x + 3.0}] [expr {$big_y - $big_plate + 3.0}]

# BIAS
# MP0 and MP1 interdigitated ABBA in one row of ten 8 um fingers with a
# dummy at each end, and MB and MN1 side by side on a shared source with a
# dummy at each end. pbias and vgate leave on metal4 columns, and ibias runs
# along one metal3 line to every gate it feeds.
set pmos_x 20.0
set pmos_y 28.0
set ibias_y 30.5
lassign [mos sg13_lv_pmos $pmos_x $pmos_y 8 1 10] p_strips
set p_vdd_bus [expr {$pmos_y + 0.9}]
set p_pbias_bus [expr {$pmos_y - 0.9}]
set p_vgate_bus [expr {$pmos_y - 1.8}]
foreach k {0 1 3 5 7 9 10} {strip_via [lindex $p_strips $k] $p_vdd_bus}
foreach k {2 8} {strip_via [lindex $p_strips $k] $p_pbias_bus}
foreach k {4 6} {strip_via [lindex $p_strips $k] $p_vgate_bus}
hwire metal3 $p_vdd_bus [lindex $p_strips 0] [lindex $p_strips 10] 0.6
ring_bridge [lindex $p_strips 0] [expr {$pmos_x - 7.41}] $pmos_y
ring_bridge [lindex $p_strips 10] [expr {$pmos_x + 7.41}] $pmos_y
set p_gates {}
for {set k 0} {$k < 10} {incr k} {
    lappend p_gates [expr {[lindex $p_strips $k] + 0.69}]
}
set p_gate_low [expr {$pmos_y - 4.22}]
set p_gate_high [expr {$pmos_y + 4.22}]
# Metal1 joins the inner gate pads: Metal2 there would come within 0.1 um of the strips
rect metal1 [expr {[lindex $p_gates 1] - 0.44}] [expr {$p_gate_low - 0.105}] [expr {[lindex $p_gates 8] + 0.44}] [expr {$p_gate_low + 0.105}]
# dummy gates to the end strips (vdd) through their upper pads
rect metal1 [expr {[lindex $p_strips 0] - 0.15}] [expr {$pmos_y + 3.8}] [expr {[lindex $p_gates 0]}] [expr {$p_gate_high + 0.105}]
rect metal1 [lindex $p_gates 9] [expr {$pmos_y + 3.8}] [expr {[lindex $p_strips 10] + 0.15}] [expr {$p_gate_high + 0.105}]
foreach x [list [expr {$pmos_x - 6.5}] [expr {$pmos_x + 6.5}]] {
    ring_tie $x [expr {$pmos_y + 4.59}] $vdd_rail
}

set nmos_x 20.0
set nmos_y 12.0
lassign [mos sg13_lv_nmos $nmos_x $nmos_y 2 1 4] n_strips
set n_bus [expr {$nmos_y + 0.5}]
set n_gate_high [expr {$nmos_y + 1.22}]
foreach k {0 1 3 4} {strip_via [lindex $n_strips $k] $n_bus}
hwire metal3 $n_bus 17.0 [lindex $n_strips 1] 0.6
hwire metal3 $n_bus [lindex $n_strips 3] [lindex $n_strips 4] 0.6
set n_gates {}
for {set k 0} {$k < 4} {incr k} {
    lappend n_gates [expr {[lindex $n_strips $k] + 0.69}]
}
rect metal1 [expr {[lindex $n_gates 0] - 0.44}] [expr {$n_gate_high - 0.105}] [expr {[lindex $n_gates 2] + 0.44}] [expr {$n_gate_high + 0.105}]
rect via2 [expr {[lindex $n_gates 0]-0.1}] [expr {$n_gate_high-0.1}] [expr {[lindex $n_gates 0]+0.1}] [expr {$n_gate_high+0.1}]
rect metal3 [expr {[lindex $n_gates 0]-0.15}] $n_bus [expr {[lindex $n_gates 0]+0.15}] [expr {$n_gate_high+0.15}]
# dummy on the right: gate to the pbias end strip
rect metal1 [expr {[lindex $n_gates 3] - 0.07}] [expr {$nmos_y + 0.8}] [expr {[lindex $n_strips 4] + 0.15}] [expr {$n_gate_high + 0.105}]
# shared source down to the lower rail
set n_ring_low [expr {$nmos_y - 1.59}]
strip_via [lindex $n_strips 2] [expr {$nmos_y - 0.6}]
vwire metal3 [lindex $n_strips 2] 1.0 [expr {$nmos_y - 0.6}] 0.3
foreach x [list [expr {$nmos_x - 2.5}] [expr {$nmos_x + 2.5}]] {
    ring_tie $x $n_ring_low 1.0
}

# pbias: MN1's drain, MP0's drains and the pMOS gates
set pbias_x [lindex $p_gates 5]
hwire metal3 $n_bus $pbias_x [lindex $n_strips 3] 0.6
rect via3 [expr {$pbias_x-0.1}] [expr {$n_bus-0.1}] [expr {$pbias_x+0.1}] [expr {$n_bus+0.1}]
vwire metal4 $pbias_x $n_bus $p_pbias_bus
rect via2 [expr {$pbias_x-0.1}] [expr {$p_gate_low-0.1}] [expr {$pbias_x+0.1}] [expr {$p_gate_low+0.1}]
rect via3 [expr {$pbias_x-0.1}] [expr {$p_gate_low-0.1}] [expr {$pbias_x+0.1}] [expr {$p_gate_low+0.1}]
rect metal3 [expr {$pbias_x-0.15}] [expr {$p_gate_low-0.3}] [expr {$pbias_x+0.15}] [expr {$p_gate_low+0.3}]
rect via3 [expr {$pbias_x-0.1}] [expr {$p_pbias_bus-0.1}] [expr {$pbias_x+0.1}] [expr {$p_pbias_bus+0.1}]
rect metal3 [expr {$pbias_x-0.15}] [expr {$p_pbias_bus-0.3}] [expr {$pbias_x+0.15}] [expr {$p_pbias_bus+0.3}]

# vgate: MP1's drains up to the vgate line
set vgate_x 29.5
hwire metal3 $p_vgate_bus [lindex $p_strips 4] $vgate_x 0.6
rect via3 [expr {$vgate_x-0.1}] [expr {$p_vgate_bus-0.1}] [expr {$vgate_x+0.1}] [expr {$p_vgate_bus+0.1}]
vwire metal4 $vgate_x $p_vgate_bus 51.8
rect via3 [expr {$vgate_x-0.1}] [expr {51.8-0.1}] [expr {$vgate_x+0.1}] [expr {51.8+0.1}]

# ibias: MB's drain and the mirror gates, MBOFF, MNF and MBLS
set ibias_x 17.0
rect via3 [expr {$ibias_x-0.1}] [expr {$n_bus-0.1}] [expr {$ibias_x+0.1}] [expr {$n_bus+0.1}]
vwire metal4 $ibias_x $n_bus $ibias_y
rect via3 [expr {$ibias_x-0.1}] [expr {$ibias_y-0.1}] [expr {$ibias_x+0.1}] [expr {$ibias_y+0.1}]
hwire metal3 $ibias_y 1.0 $mbls_x 0.3
pin ibias metal3 1.5 $ibias_y
foreach x [list $mnf_x] {
    vwire metal4 $x $ibias_y $mnf_gate
    rect via3 [expr {$x-0.1}] [expr {$ibias_y-0.1}] [expr {$x+0.1}] [expr {$ibias_y+0.1}]
}
vwire metal2 $mbls_x [expr {$mbls_y + 4.22}] $ibias_y 0.3
via_pad 2 $mbls_x $ibias_y

# POWER-DOWN
# MIEN makes en_n from det_en. While det_en is low, MBOFF pulls ibias low
# and MPOFF pulls pbias high.
set mboff_x 26.5
mos sg13_lv_nmos $mboff_x $nmos_y 0.5 0.13 1 viasrc 0 viadrn 0
pad_fill $mboff_x [expr {$nmos_y - 0.47}] -1
short_strip [expr {$mboff_x - 0.255}] $nmos_y 25.5
stack 25.5 $nmos_y 3 4
vwire metal4 25.5 $nmos_y $ibias_y
rect via3 [expr {25.5-0.1}] [expr {$ibias_y-0.1}] [expr {25.5+0.1}] [expr {$ibias_y+0.1}]
ring_bridge [expr {$mboff_x + 0.255}] [expr {$mboff_x + 0.765}] $nmos_y
ring_tie [expr {$mboff_x + 0.5}] [expr {$nmos_y - 0.84}] 1.0

set mien_x 34.0
set mien_p [expr {$nmos_y + 6.5}]
mos sg13_lv_nmos $mien_x $nmos_y 0.5 0.13 1 viasrc 0 viadrn 0
mos sg13_lv_pmos $mien_x $mien_p 1 0.13 1
pad_fill $mien_x [expr {$nmos_y - 0.47}] -1
pad_fill $mien_x [expr {$mien_p + 0.72}] 1
vwire metal2 $mien_x [expr {$nmos_y + 0.47}] [expr {$mien_p - 0.72}] 0.2
set en_x [expr {$mien_x - 0.75}]
short_strip [expr {$mien_x - 0.255}] $nmos_y $en_x
strip_via [expr {$mien_x - 0.255}] $mien_p
hwire metal3 $mien_p [expr {$mien_x - 0.255}] $en_x 0.3
vwire metal3 $en_x $nmos_y $mien_p
set en_y 14.5
vwire metal2 $mboff_x [expr {$nmos_y + 0.47}] $en_y 0.2
via_pad 2 $mboff_x $en_y
hwire metal3 $en_y $mboff_x $en_x
ring_bridge [expr {$mien_x + 0.255}] [expr {$mien_x + 0.765}] $nmos_y
ring_bridge [expr {$mien_x + 0.255}] [expr {$mien_x + 0.765}] $mien_p
ring_tie [expr {$mien_x + 0.5}] [expr {$nmos_y - 0.84}] 1.0
ring_tie [expr {$mien_x + 0.5}] [expr {$mien_p + 1.09}] $vdd_rail

set mpoff_x 32.0
set mpoff_y 26.0
mos sg13_lv_pmos $mpoff_x $mpoff_y 0.5 0.13 1 viasrc 0 viadrn 0
pad_fill $mpoff_x [expr {$mpoff_y + 0.47}] 1
short_strip [expr {$mpoff_x - 0.255}] $mpoff_y 31.0
vwire metal3 31.0 $mpoff_y $p_pbias_bus 0.3
hwire metal3 $p_pbias_bus [lindex $p_strips 2] 31.0 0.6
ring_bridge [expr {$mpoff_x + 0.255}] [expr {$mpoff_x + 0.765}] $mpoff_y
ring_tie [expr {$mpoff_x + 0.5}] [expr {$mpoff_y + 0.84}] $vdd_rail

# det_en to MIEN's gates and MPOFF's gate
set det_y 24.5
stack $mien_x 15.1 2 4
vwire metal4 $mien_x 15.1 $det_y
stack $mien_x $det_y 3 4
hwire metal3 $det_y $mpoff_x $mien_x
vwire metal2 $mpoff_x [expr {$mpoff_y - 0.47}] $det_y 0.2
via_pad 2 $mpoff_x $det_y
pin det_en metal4 $mien_x 20.0

# RAILS AND PINS
hwire metal3 1.0 0.0 128.0 1.2
hwire metal3 $vdd_rail 0.0 128.0 0.8
hwire metal3 $vss_top 0.5 60.0 0.8
cuts 3 4 3.5 0.45 4.5 1.55
cuts 3 4 3.5 [expr {$vss_top - 0.35}] 4.5 [expr {$vss_top + 0.35}]
rect metal4 3.5 0.45 4.5 [expr {$vss_top + 0.35}]
pin vss metal3 1.5 1.0
pin vdd metal3 1.5 $vdd_rail

# WRITE
select top cell
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
