# SIZES
set pair_l 0.5
set pair_w 5.0
set pair_pattern {A B B A B A A B}   ;# M1 (A) and M2 (B) in pairs of fingers that share a drain
set latch_l 0.5
set latch_w 2.0
set latch_nf 24
set load_w 2.0
set switch_w 1.0
set rt_pieces 10
set rt_piece 19.0
set res_width 0.5
set res_pitch 2.0

set out build/layout/strongarm.gds

# HELPERS
cellname create strongarm
load strongarm
source layout/drawing.tcl

# The latch is drawn once for its upper half: each shape goes down with its
# half-turn image about the input pair's centroid, which carries M1 onto M2,
# M3 onto M4, xm onto xp and outm onto outp.
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] [expr {-$y1}] [expr {-$x2}] [expr {-$y2}]
}

# The latch's own wires take a painter (rect or both) and replace the shared ones
proc hwire {paint layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    $paint $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {paint layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    $paint $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

proc cut {paint layer x y} {
    $paint $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# one cut from metal level a up to level b, with landing pads
proc stack {paint x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        $paint metal$k [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        $paint metal[expr {$k + 1}] [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        cut $paint via$k $x $y
    }
}

# Row of fingers in one diffusion. Strip s lies at x0 + s * pitch and gate g
# between strips g and g+1; contacts holds t (poly contact above the
# diffusion), b (below) or - for each gate. Every strip gets its contacts and
# a metal1 strip.
proc fet_row {paint diff contact x0 yc w l contacts {pitch 0}} {
    if {$pitch == 0} {set pitch [expr {$l + 0.38}]}
    set n [llength $contacts]
    set half [expr {$w / 2.0}]
    set inset [expr {min(0.2, ($w - 0.16) / 2.0)}]
    $paint $diff [expr {$x0 - 0.15}] [expr {$yc - $half}] [expr {$x0 + $n * $pitch + 0.15}] [expr {$yc + $half}]
    for {set s 0} {$s <= $n} {incr s} {
        set x [expr {$x0 + $s * $pitch}]
        $paint $contact [expr {$x - 0.08}] [expr {$yc - $half + $inset}] [expr {$x + 0.08}] [expr {$yc + $half - $inset}]
        $paint metal1 [expr {$x - 0.13}] [expr {$yc - $half + $inset - 0.05}] [expr {$x + 0.13}] [expr {$yc + $half - $inset + 0.05}]
    }
    set pad [expr {max($l, 0.3) / 2.0}]
    for {set g 0} {$g < $n} {incr g} {
        set xg [expr {$x0 + ($g + 0.5) * $pitch}]
        set side [lindex $contacts $g]
        set bottom [expr {$yc - $half - 0.18}]
        set top [expr {$yc + $half + 0.18}]
        foreach {flag sign} {t 1 b -1} {
            if {[string first $flag $side] < 0} continue
            set near [expr {$yc + $sign * ($half + 0.07)}]
            set far [expr {$yc + $sign * ($half + 0.37)}]
            set inner [expr {$yc + $sign * ($half + 0.14)}]
            set outer [expr {$yc + $sign * ($half + 0.30)}]
            $paint poly [expr {$xg - $pad}] $near [expr {$xg + $pad}] $far
            $paint pc [expr {$xg - 0.08}] $inner [expr {$xg + 0.08}] $outer
            $paint metal1 [expr {$xg - 0.13}] [expr {$inner - $sign * 0.05}] [expr {$xg + 0.13}] [expr {$outer + $sign * 0.05}]
            if {$sign > 0} {set top $far} else {set bottom $far}
        }
        $paint poly [expr {$xg - $l / 2.0}] $bottom [expr {$xg + $l / 2.0}] $top
    }
}

# metal1 bar over the poly contacts on one side of a row, the row's gate bus
proc gate_bar {paint x1 x2 yc half sign} {
    set inner [expr {$yc + $sign * ($half + 0.09)}]
    set outer [expr {$yc + $sign * ($half + 0.49)}]
    $paint metal1 $x1 $inner $x2 $outer
    return [expr {($inner + $outer) / 2.0}]
}

# Cuts from a metal1 strip up to a metal2 strip, over the strip's length; x is
# the strip and y1 y2 the cuts' ends
proc strip_up {paint x y1 y2} {
    $paint via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    $paint metal2 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
}

# INPUT PAIR
# One row: a dummy at each end, then pairs of fingers in the pattern above.
# The pattern turns into its own complement under the half-turn, so the two
# devices share their centroid and every wire of M1 has its image on M2. M1's
# gates are contacted above the row and its drains leave upwards; M2's do so
# below. The tail strips meet a metal3 bus along the row's middle.
set pitch [expr {$pair_l + 0.38}]
set pair_gates [expr {2 * [llength $pair_pattern] + 2}]
set pair_x0 [expr {-$pair_gates * $pitch / 2.0}]
set pair_half [expr {$pair_w / 2.0}]
set contacts {b}
foreach unit $pair_pattern {
    set side [expr {$unit eq "A" ? "t" : "b"}]
    lappend contacts $side $side
}
lappend contacts t
fet_row rect ndiff ndc $pair_x0 0 $pair_w $pair_l $contacts
proc pair_strip {s} {
    global pair_x0 pitch
    return [expr {$pair_x0 + $s * $pitch}]
}
proc pair_gate {g} {
    global pair_x0 pitch
    return [expr {$pair_x0 + ($g + 0.5) * $pitch}]
}
set strip_end [expr {$pair_half - 0.15}]

# tail strips
set tail_half 0.7
for {set s 1} {$s < $pair_gates} {incr s 2} {
    set x [pair_strip $s]
    rect via1 [expr {$x - 0.1}] -0.6 [expr {$x + 0.1}] 0.6
    rect metal2 [expr {$x - 0.13}] -0.65 [expr {$x + 0.13}] 0.65
    rect via2 [expr {$x - 0.1}] -0.6 [expr {$x + 0.1}] 0.6
}

# dummies: gate and outer strip joined to the tail strip beside them, below
# the row on the left (above it on the right)
set x [pair_strip 0]
set y [gate_bar both [expr {$x - 0.13}] [expr {$x + $pitch + 0.13}] 0 $pair_half -1]
both metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {-$strip_end}]
both metal1 [expr {$x + $pitch - 0.13}] $y [expr {$x + $pitch + 0.13}] [expr {-$strip_end}]

# inp bus over M1's gate contacts, out to the pin on the left
set inp_x -14.2
set last_a [pair_gate 1]
for {set j 0} {$j < [llength $pair_pattern]} {incr j} {
    if {[lindex $pair_pattern $j] eq "A"} {set last_a [pair_gate [expr {2 * $j + 2}]]}
}
set inp_y [gate_bar both $inp_x [expr {$last_a + 0.13}] 0 $pair_half 1]

# M1's drains up to the xm bus
set xm_low 3.4
set xm_high 4.0
set xm_left -12.55
set xm_right 10.69
for {set j 0} {$j < [llength $pair_pattern]} {incr j} {
    if {[lindex $pair_pattern $j] ne "A"} continue
    set x [pair_strip [expr {2 * $j + 2}]]
    strip_up both $x [expr {-$strip_end + 0.1}] [expr {$strip_end - 0.1}]
    both metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $xm_high
}
both metal2 $xm_left $xm_low $xm_right $xm_high

# CROSS-COUPLED NMOS
# M3 above the pair, centred on the same axis, a dummy at each end tied to
# xm; its sources drop to the xm bus, its drains rise to the outm bus, and
# its gates take outp from the bar above it.
set m3_y 5.0
set m3_half [expr {$latch_w / 2.0}]
set m3_gates [expr {$latch_nf + 2}]
set m3_x0 [expr {-$m3_gates * $pitch / 2.0}]
set contacts {b}
for {set g 0} {$g < $latch_nf} {incr g} {lappend contacts t}
lappend contacts b
fet_row both ndiff ndc $m3_x0 $m3_y $latch_w $latch_l $contacts
set m3_strip_low [expr {$m3_y - $m3_half + 0.15}]
set m3_strip_high [expr {$m3_y + $m3_half - 0.15}]
set outm_low 6.9
set outm_high 7.5
set outm_left -11.41
set outm_right 13.7
for {set t 1} {$t < $m3_gates} {incr t} {
    set x [expr {$m3_x0 + $t * $pitch}]
    if {$t % 2} {
        strip_up both $x [expr {$m3_strip_low + 0.1}] [expr {$m3_strip_high - 0.1}]
        both metal2 [expr {$x - 0.13}] $xm_low [expr {$x + 0.13}] $m3_strip_high
    } else {
        strip_up both $x [expr {$m3_strip_low + 0.15}] [expr {$m3_strip_high - 0.1}]
        both metal2 [expr {$x - 0.13}] [expr {$m3_strip_low + 0.1}] [expr {$x + 0.13}] $outm_high
    }
}
foreach {outer inner} [list 0 1 $m3_gates [expr {$m3_gates - 1}]] {
    set xa [expr {$m3_x0 + min($outer, $inner) * $pitch}]
    set xb [expr {$m3_x0 + max($outer, $inner) * $pitch}]
    set y [gate_bar both [expr {$xa - 0.13}] [expr {$xb + 0.13}] $m3_y $m3_half -1]
    both metal1 [expr {$xa - 0.13}] $y [expr {$xa + 0.13}] $m3_strip_low
    both metal1 [expr {$xb - 0.13}] $y [expr {$xb + 0.13}] $m3_strip_low
}
set outp_left -13.7
set outp_y [gate_bar both $outp_left [expr {$m3_x0 + ($latch_nf + 0.5) * $pitch + 0.13}] $m3_y $m3_half 1]
both metal2 $outm_left $outm_low $outm_right $outm_high
set outm_y [expr {($outm_low + $outm_high) / 2.0}]

# outp up the left side to M3's gate bar (outm down the right to M4's)
set riser_x -13.5
stack both $riser_x [expr {-$outm_y}] 2 4
vwire both metal4 $riser_x [expr {-$outm_y}] $outp_y
stack both $riser_x $outp_y 1 4

# PMOS ROW
# M5 over M3 on the axis, S3 and S1 on the left sharing their vdd strip, and
# the output inverter's pMOS on the right, in one well under the vdd rail.
set p_bottom 8.3
set rail_low 10.45
set rail_high 11.45
set well_low 7.7
set well_high 11.8
set well_left -13.0
set well_right 13.9
both nwell $well_left $well_low $well_right $well_high
both ntap -12.7 11.0 13.6 11.4
both ntapc -12.6 11.12 13.5 11.28
both metal1 -12.8 $rail_low 13.7 $rail_high

# M5: outer strips and dummy gates on the rail, the drain down to the outm bus
set m5_y [expr {$p_bottom + $load_w / 2.0}]
set m5_x0 [expr {-2 * $pitch}]
fet_row both pdiff pdc $m5_x0 $m5_y $load_w $latch_l {t b b t}
foreach s {0 1 3 4} {
    set x [expr {$m5_x0 + $s * $pitch}]
    both metal1 [expr {$x - 0.13}] [expr {$m5_y}] [expr {$x + 0.13}] $rail_low
}
strip_up both 0 [expr {$p_bottom + 0.25}] [expr {$p_bottom + $load_w - 0.25}]
both metal2 -0.13 $outm_low 0.13 [expr {$p_bottom + $load_w - 0.2}]
set y [gate_bar both [expr {-0.44 - 0.13}] [expr {0.44 + 0.13}] $m5_y [expr {$load_w / 2.0}] -1]
both metal1 -0.2 $outp_y 0.2 $y

# S3 (xm) and S1 (outm), gates on the clk bar below them
set s_y [expr {$p_bottom + $switch_w / 2.0}]
set s_x0 -12.3
set s_pitch 0.51
fet_row both pdiff pdc $s_x0 $s_y $switch_w 0.13 {b b}
both metal1 [expr {$s_x0 + $s_pitch - 0.13}] $s_y [expr {$s_x0 + $s_pitch + 0.13}] $rail_low
set clk_y [gate_bar both -14.7 [expr {$s_x0 + 1.5 * $s_pitch + 0.13}] $s_y [expr {$switch_w / 2.0}] -1]
set s1_drain [expr {$s_x0 + 2 * $s_pitch}]
strip_up both $s1_drain [expr {$s_y - 0.25}] [expr {$s_y + 0.25}]
both metal2 [expr {$s1_drain - 0.13}] $outm_low [expr {$s1_drain + 0.13}] [expr {$s_y + 0.3}]

# xm up to S3
stack both $s_x0 $s_y 1 3
vwire both metal3 $s_x0 $s_y [expr {($xm_low + $xm_high) / 2.0}]
stack both $s_x0 [expr {($xm_low + $xm_high) / 2.0}] 2 3

# OUTPUT INVERTERS
# MOM on the right of M3 (MOP, its image, on the left of M4), gate on the
# outm bus, output set (rst) up a metal3 column between its drains
set inv_x 13.0
set inv_n_y 5.0
set inv_n_w 0.5
fet_row both ndiff ndc [expr {$inv_x - 0.255}] $inv_n_y $inv_n_w 0.13 {-}
fet_row both pdiff pdc [expr {$inv_x - 0.255}] [expr {$p_bottom + 0.5}] 1.0 0.13 {-}
both poly [expr {$inv_x - 0.065}] [expr {$inv_n_y - 0.43}] [expr {$inv_x + 0.065}] [expr {$p_bottom + 1.18}]
both poly [expr {$inv_x - 0.15}] [expr {$outm_y - 0.15}] [expr {$inv_x + 0.15}] [expr {$outm_y + 0.15}]
both pc [expr {$inv_x - 0.08}] [expr {$outm_y - 0.08}] [expr {$inv_x + 0.08}] [expr {$outm_y + 0.08}]
both metal1 [expr {$inv_x - 0.13}] [expr {$outm_y - 0.2}] [expr {$inv_x + 0.13}] [expr {$outm_y + 0.2}]
cut both via1 $inv_x $outm_y
set set_x [expr {$inv_x - 0.255}]
stack both $set_x $inv_n_y 1 3
stack both $set_x [expr {$p_bottom + 0.5}] 1 3
vwire both metal3 $set_x $inv_n_y [expr {$p_bottom + 0.5}]
set inv_source [expr {$inv_x + 0.255}]
both metal1 [expr {$inv_source - 0.13}] [expr {$p_bottom + 0.5}] [expr {$inv_source + 0.13}] $rail_low

# VSS SPINES
# metal2 from the ring's lower side to its upper side, beside the core
set spine_x 15.5
set ring_low -13.0
set ring_high 13.0
set ring_left -26.6
set ring_right 45.2
vwire both metal2 $spine_x [expr {$ring_low + 0.3}] [expr {$ring_high - 0.3}]
foreach y [list [expr {$ring_low + 0.3}] [expr {$ring_high - 0.3}]] {
    both metal2 [expr {$spine_x - 0.4}] [expr {$y - 0.3}] [expr {$spine_x + 0.4}] [expr {$y + 0.3}]
    both via1 [expr {$spine_x - 0.3}] [expr {$y - 0.1}] [expr {$spine_x + 0.3}] [expr {$y + 0.1}]
}
hwire both metal1 $inv_n_y [expr {$inv_source + 0.17}] $spine_x 0.6
both via1 [expr {$spine_x - 0.1}] [expr {$inv_n_y - 0.2}] [expr {$spine_x + 0.1}] [expr {$inv_n_y + 0.2}]

# CLOCK
# a loop in metal4 round the core, fed to S1 to S4 and to M0
set clk_x -14.5
set loop_y 12.0
stack both $clk_x $clk_y 1 4
vwire both metal4 $clk_x [expr {-$loop_y}] $loop_y
hwire both metal4 $loop_y $clk_x [expr {-$clk_x}]

# TAIL SWITCH AND RESISTOR
# tail bus along the pair's middle, out past both sides so that the wires
# beside it see it alike, then on to M0 on the left and RT on the right
set tail_end 17.0
both metal3 0 [expr {-$tail_half}] [expr {-$tail_end}] $tail_half
set m0_x0 -17.51
fet_row rect ndiff ndc $m0_x0 0 $switch_w 0.13 {t}
foreach layer {metal2 metal3} {rect $layer [expr {$m0_x0 - 0.2}] -0.35 [expr {$m0_x0 + 0.2}] 0.35}
rect metal3 [expr {$m0_x0 - 0.2}] [expr {-$tail_half}] [expr {-$tail_end}] $tail_half
foreach layer {via1 via2} {rect $layer [expr {$m0_x0 - 0.1}] -0.3 [expr {$m0_x0 + 0.1}] 0.3}
set m0_source [expr {$m0_x0 + 0.51}]
rect metal1 [expr {$m0_source - 0.13}] -0.35 [expr {-$spine_x + 0.2}] 0.35
rect via1 [expr {-$spine_x - 0.1}] -0.3 [expr {-$spine_x + 0.1}] 0.3
set m0_gate [expr {$m0_x0 + 0.255}]
rect metal1 [expr {$m0_gate - 0.13}] 0.6 [expr {$m0_gate + 0.13}] 1.3
stack rect $m0_gate 1.3 1 4
hwire rect metal4 1.3 $m0_gate $clk_x

set rt_x0 25.5
for {set k 0} {$k < $rt_pieces} {incr k} {
    set x [expr {$rt_x0 + $k * $res_pitch}]
    place rppd $x 0 w $res_width l $rt_piece bar 0 guard 0
    set pad [expr {$rt_piece / 2.0 + 0.24}]
    if {$k < $rt_pieces - 1} {
        set y [expr {$k % 2 ? $pad : -$pad}]
        hwire rect metal2 $y $x [expr {$x + $res_pitch}] 0.36
    }
}
stack rect $rt_x0 $pad 2 3
vwire rect metal3 $rt_x0 $pad 0
rect metal3 $tail_end [expr {-$tail_half}] $rt_x0 $tail_half
set rt_last [expr {$rt_x0 + ($rt_pieces - 1) * $res_pitch}]
vwire rect metal2 $rt_last $pad [expr {$ring_high - 0.3}] 0.36
rect metal2 [expr {$rt_last - 0.4}] [expr {$ring_high - 0.6}] [expr {$rt_last + 0.4}] $ring_high
rect via1 [expr {$rt_last - 0.3}] [expr {$ring_high - 0.4}] [expr {$rt_last + 0.3}] [expr {$ring_high - 0.2}]

# SR LATCH AND BUFFER
# NOR B and MBD beside MOM, NOR A and MB1 their images beside MOP, so that set
# and rst, and qa and qb, carry equal loads. Each cell has its pMOS on the
# side away from the core's middle, gates contacted between the rows and
# joined by metal3 tracks there. MB2 alone follows MB1.
set logic_y 6.45
set track {set 1.3 qa 0.6 qb -0.6 qn 0.0}

proc logic_cell {paint x0 yc sign wp wn gates} {
    global track
    set n [llength $gates]
    set contacts [lrepeat $n -]
    set p_y [expr {$yc + $sign * (1.6 + $wp / 2.0)}]
    set n_y [expr {$yc - $sign * (1.6 + $wn / 2.0)}]
    fet_row $paint pdiff pdc $x0 $p_y $wp 0.13 $contacts 1.0
    fet_row $paint ndiff ndc $x0 $n_y $wn 0.13 $contacts 1.0
    set ends [list [expr {$yc - $sign * (1.78 + $wn)}] [expr {$yc + $sign * (1.78 + $wp)}]]
    for {set g 0} {$g < $n} {incr g} {
        set xg [expr {$x0 + $g + 0.5}]
        $paint poly [expr {$xg - 0.065}] [lindex $ends 0] [expr {$xg + 0.065}] [lindex $ends 1]
        $paint poly [expr {$xg - 0.15}] [expr {$yc - 0.15}] [expr {$xg + 0.15}] [expr {$yc + 0.15}]
        $paint pc [expr {$xg - 0.08}] [expr {$yc - 0.08}] [expr {$xg + 0.08}] [expr {$yc + 0.08}]
        $paint metal1 [expr {$xg - 0.13}] [expr {$yc - 0.2}] [expr {$xg + 0.13}] [expr {$yc + 0.2}]
        cut $paint via1 $xg $yc
        set ty [expr {$yc + $sign * [dict get $track [lindex $gates $g]]}]
        $paint metal2 [expr {$xg - 0.13}] [expr {min($yc, $ty) - 0.3}] [expr {$xg + 0.13}] [expr {max($yc, $ty) + 0.3}]
        cut $paint via2 $xg $ty
    }
}

# a source strip out to its rail
proc to_rail {paint x side yc sign wp wn} {
    if {$side eq "p"} {
        set from [expr {$yc + $sign * (1.6 + $wp / 2.0)}]
        set to [expr {$yc + $sign * 4.0}]
    } else {
        set from [expr {$yc - $sign * (1.6 + $wn / 2.0)}]
        set to [expr {$yc - $sign * 2.8}]
    }
    $paint metal1 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
}

# a drain strip across to the other row's drain (y empty) or to a track
proc to_track {paint x side yc sign w y} {
    set yd [expr {$side eq "p" ? $yc + $sign * (1.6 + $w / 2.0) : $yc - $sign * (1.6 + $w / 2.0)}]
    if {$side eq "n"} {
        $paint metal1 [expr {$x - 0.13}] [expr {$yd - 0.225}] [expr {$x + 0.13}] [expr {$yd + 0.225}]
    }
    cut $paint via1 $x $yd
    $paint metal2 [expr {$x - 0.13}] [expr {min($yd, $y) - 0.15}] [expr {$x + 0.13}] [expr {max($yd, $y) + 0.15}]
}

proc track_y {name} {
    global logic_y track
    return [expr {$logic_y + [dict get $track $name]}]
}

# NOR B: set and qa in, qb out
set lx 17.5
logic_cell both $lx $logic_y 1 2.0 0.5 {set qa}
to_rail both $lx p $logic_y 1 2.0 0.5
to_rail both $lx n $logic_y 1 2.0 0.5
to_rail both [expr {$lx + 2}] n $logic_y 1 2.0 0.5
to_track both [expr {$lx + 1}] n $logic_y 1 0.5 [track_y qb]
cut both via2 [expr {$lx + 1}] [track_y qb]
to_track both [expr {$lx + 2}] p $logic_y 1 2.0 [track_y qb]
cut both via2 [expr {$lx + 2}] [track_y qb]

# MBD: qb in, output open
set mbd_x [expr {$lx + 3}]
logic_cell both $mbd_x $logic_y 1 1.0 0.5 {qb}
to_rail both $mbd_x p $logic_y 1 1.0 0.5
to_rail both $mbd_x n $logic_y 1 1.0 0.5
to_track both [expr {$mbd_x + 1}] n $logic_y 1 0.5 [expr {$logic_y + 2.1}]
cut both via1 [expr {$mbd_x + 1}] [expr {$logic_y + 2.1}]

# tracks: set from MOM's column, qb on to the cross route, qa back from it
set cross_out 23.1
set cross_in 22.3
hwire both metal3 [track_y set] $set_x [expr {$lx + 0.6}] 0.26
hwire both metal3 [track_y qb] [expr {$lx + 0.9}] $cross_out 0.26
hwire both metal3 [track_y qa] [expr {$lx + 1.4}] $cross_in 0.26

# rails, well and ties, joined to the core's vdd rail and the vss spine
set cell_right [expr {$mbd_x + 1.4}]
both nwell [expr {$lx - 0.5}] [expr {$logic_y + 1.0}] [expr {$mbd_x + 1.5}] [expr {$logic_y + 5.1}]
both ntap $lx [expr {$logic_y + 4.2}] [expr {$mbd_x + 1}] [expr {$logic_y + 4.6}]
both ntapc [expr {$lx + 0.1}] [expr {$logic_y + 4.32}] [expr {$mbd_x + 0.9}] [expr {$logic_y + 4.48}]
both metal1 13.5 [expr {$logic_y + 4.0}] $cell_right [expr {$logic_y + 4.8}]
both ptap $lx [expr {$logic_y - 3.4}] [expr {$mbd_x + 1}] [expr {$logic_y - 3.0}]
both ptapc [expr {$lx + 0.1}] [expr {$logic_y - 3.28}] [expr {$mbd_x + 0.9}] [expr {$logic_y - 3.12}]
both metal1 [expr {$spine_x - 0.2}] [expr {$logic_y - 3.6}] $cell_right [expr {$logic_y - 2.8}]
both via1 [expr {$spine_x - 0.1}] [expr {$logic_y - 3.5}] [expr {$spine_x + 0.1}] [expr {$logic_y - 2.9}]

# qb across to NOR A round the upper and left edges, qa its image
set cross_y 12.6
stack both $cross_out [track_y qb] 3 5
vwire both metal5 $cross_out [track_y qb] $cross_y
hwire both metal5 $cross_y $cross_out [expr {-$cross_in}]
vwire both metal5 [expr {-$cross_in}] $cross_y [expr {-[track_y qa]}]
stack both [expr {-$cross_in}] [expr {-[track_y qa]}] 3 5

# MB2 beside MB1: qn in, q out
set mb2_x -25.0
set mb1_drain [expr {-$mbd_x - 1}]
set qn_y [expr {-$logic_y}]
logic_cell rect $mb2_x $qn_y -1 2.0 1.0 {qn}
to_rail rect [expr {$mb2_x + 1}] p $qn_y -1 2.0 1.0
to_rail rect [expr {$mb2_x + 1}] n $qn_y -1 2.0 1.0
set q_x $mb2_x
to_track rect $q_x n $qn_y -1 1.0 [expr {$qn_y - 2.6}]
cut rect via1 $q_x [expr {$qn_y - 2.6}]
cut rect via2 $mb1_drain $qn_y
hwire rect metal3 $qn_y [expr {$mb1_drain + 0.1}] [expr {$mb2_x + 0.4}] 0.26
rect nwell [expr {$mb2_x - 0.5}] [expr {-$logic_y - 5.1}] [expr {-$lx + 0.5}] [expr {-$logic_y - 1.0}]
rect ntap [expr {$mb2_x}] [expr {-$logic_y - 4.6}] [expr {-$lx}] [expr {-$logic_y - 4.2}]
rect ntapc [expr {$mb2_x + 0.1}] [expr {-$logic_y - 4.48}] [expr {-$lx - 0.1}] [expr {-$logic_y - 4.32}]
rect metal1 [expr {$mb2_x - 0.4}] [expr {-$logic_y - 4.8}] [expr {-$lx}] [expr {-$logic_y - 4.0}]
rect ptap [expr {$mb2_x}] [expr {-$logic_y + 3.0}] [expr {-$lx}] [expr {-$logic_y + 3.4}]
rect ptapc [expr {$mb2_x + 0.1}] [expr {-$logic_y + 3.12}] [expr {-$lx - 0.1}] [expr {-$logic_y + 3.28}]
rect metal1 [expr {$mb2_x - 0.4}] [expr {-$logic_y + 2.8}] [expr {-$lx}] [expr {-$logic_y + 3.6}]

# SUPPLIES
# the vdd rails of both halves joined on the right
set vdd_x 24.0
rect metal1 $cell_right $rail_low [expr {$vdd_x + 0.2}] $rail_high
rect metal1 12.7 [expr {-$rail_high}] [expr {$vdd_x + 0.2}] [expr {-$rail_low}]
rect metal2 [expr {$vdd_x - 0.2}] [expr {-$rail_high}] [expr {$vdd_x + 0.2}] $rail_high
foreach {y1 y2} [list $rail_low $rail_high [expr {-$rail_high}] [expr {-$rail_low}]] {
    rect via1 [expr {$vdd_x - 0.1}] [expr {$y1 + 0.1}] [expr {$vdd_x + 0.1}] [expr {$y2 - 0.1}]
}

# guard ring
foreach {x1 y1 x2 y2} [list $ring_left $ring_low $ring_right [expr {$ring_low + 0.6}] \
                           $ring_left [expr {$ring_high - 0.6}] $ring_right $ring_high \
                           $ring_left $ring_low [expr {$ring_left + 0.6}] $ring_high \
                           [expr {$ring_right - 0.6}] $ring_low $ring_right $ring_high] {
    rect ptap [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list [expr {$ring_left + 0.3}] [expr {$ring_low + 0.22}] [expr {$ring_right - 0.3}] [expr {$ring_low + 0.38}] \
                           [expr {$ring_left + 0.3}] [expr {$ring_high - 0.38}] [expr {$ring_right - 0.3}] [expr {$ring_high - 0.22}] \
                           [expr {$ring_left + 0.22}] [expr {$ring_low + 0.8}] [expr {$ring_left + 0.38}] [expr {$ring_high - 0.8}] \
                           [expr {$ring_right - 0.38}] [expr {$ring_low + 0.8}] [expr {$ring_right - 0.22}] [expr {$ring_high - 0.8}]] {
    rect ptapc $x1 $y1 $x2 $y2
}

# PINS
pin inp metal1 [expr {$inp_x + 0.2}] $inp_y
pin inn metal1 [expr {-$inp_x - 0.2}] [expr {-$inp_y}]
pin clk metal4 $clk_x 6.0
pin q metal2 $q_x [expr {$qn_y - 1.0}]
pin vdd metal2 $vdd_x 8.0
pin vss metal1 [expr {$ring_right - 0.5}] 0.0

# WRITE
select top cell
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
