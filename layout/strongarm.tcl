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

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# The latch is drawn once for its upper half: each shape goes down with its
# half-turn image about the input pair's centroid, which carries M1 onto M2,
# M3 onto M4, xm onto xp and outm onto outp.
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] [expr {-$y1}] [expr {-$x2}] [expr {-$y2}]
}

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
set first_a [pair_gate 1]
set last_a $first_a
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
set ring_left -39.2
set ring_right 32.6
vwire both metal2 $spine_x [expr {$ring_low + 0.3}] [expr {$ring_high - 0.3}]
foreach y [list [expr {$ring_low + 0.3}] [expr {$ring_high - 0.3}]] {cut both via1 $spine_x $y}
hwire both metal1 $inv_n_y [expr {$inv_source + 0.07}] $spine_x
cut both via1 $spine_x $inv_n_y

# CLOCK
# a loop in metal4 round the core, fed to S1 to S4 and to M0
set clk_x -14.5
set loop_y 12.0
stack both $clk_x $clk_y 1 4
vwire both metal4 $clk_x [expr {-$loop_y}] $loop_y
hwire both metal4 $loop_y $clk_x [expr {-$clk_x}]

# TAIL SWITCH AND RESISTOR
# tail bus along the pair's middle, out past both sides so that the wires
# beside it see it alike, then on to M0 and RT on the left
set tail_end 17.0
both metal3 0 [expr {-$tail_half}] [expr {-$tail_end}] $tail_half
set m0_x0 -17.51
fet_row rect ndiff ndc $m0_x0 0 $switch_w 0.13 {t}
stack rect $m0_x0 0 1 3
set m0_source [expr {$m0_x0 + 0.51}]
rect metal1 [expr {$m0_source - 0.13}] -0.2 [expr {-$spine_x + 0.2}] 0.2
cut rect via1 [expr {-$spine_x}] 0
set m0_gate [expr {$m0_x0 + 0.255}]
rect metal1 [expr {$m0_gate - 0.13}] 0.6 [expr {$m0_gate + 0.13}] 1.3
stack rect $m0_gate 1.3 1 4
hwire rect metal4 1.3 $m0_gate $clk_x

set rt_x0 -19.5
set ends {}
for {set k 0} {$k < $rt_pieces} {incr k} {
    set x [expr {$rt_x0 - $k * $res_pitch}]
    place rppd $x 0 w $res_width l $rt_piece bar 0 guard 0
    set pad [expr {$rt_piece / 2.0 + 0.24}]
    if {$k < $rt_pieces - 1} {
        set y [expr {$k % 2 ? $pad : -$pad}]
        hwire rect metal2 $y $x [expr {$x - $res_pitch}] 0.36
    }
}
stack rect $rt_x0 $pad 2 3
vwire rect metal3 $rt_x0 $pad 0
rect metal3 $rt_x0 [expr {-$tail_half}] [expr {-$tail_end}] $tail_half
set rt_last [expr {$rt_x0 - ($rt_pieces - 1) * $res_pitch}]
vwire rect metal2 $rt_last $pad [expr {$ring_high - 0.3}] 0.36
cut rect via1 $rt_last [expr {$ring_high - 0.3}]

# LOGIC
# SR latch of two NOR gates and the output buffer, in one row: pMOS above,
# nMOS below, gates contacted in the middle and joined by metal3 tracks
set lp 1.6                  ;# pMOS bottom
set ln -1.6                 ;# nMOS top
set track {set 1.2 qa 0.6 qn 0.0 qb -0.6 rst -1.2}
set logic_rail_p {4.0 4.8}
set logic_rail_n {-3.6 -2.8}

proc logic_cell {x0 wp wn gates} {
    global lp ln track logic_rail_p logic_rail_n
    set n [llength $gates]
    set contacts [lrepeat $n -]
    fet_row rect pdiff pdc $x0 [expr {$lp + $wp / 2.0}] $wp 0.13 $contacts 1.0
    fet_row rect ndiff ndc $x0 [expr {$ln - $wn / 2.0}] $wn 0.13 $contacts 1.0
    for {set g 0} {$g < $n} {incr g} {
        set xg [expr {$x0 + $g + 0.5}]
        rect poly [expr {$xg - 0.065}] [expr {$ln - $wn - 0.18}] [expr {$xg + 0.065}] [expr {$lp + $wp + 0.18}]
        rect poly [expr {$xg - 0.15}] -0.15 [expr {$xg + 0.15}] 0.15
        rect pc [expr {$xg - 0.08}] -0.08 [expr {$xg + 0.08}] 0.08
        rect metal1 [expr {$xg - 0.13}] -0.2 [expr {$xg + 0.13}] 0.2
        cut rect via1 $xg 0
        set ty [dict get $track [lindex $gates $g]]
        rect metal2 [expr {$xg - 0.13}] [expr {min(0, $ty) - 0.3}] [expr {$xg + 0.13}] [expr {max(0, $ty) + 0.3}]
        cut rect via2 $xg $ty
    }
}

# a strip to the rail on its side
proc to_rail {x side wp wn} {
    global lp ln logic_rail_p logic_rail_n
    if {$side eq "p"} {
        rect metal1 [expr {$x - 0.13}] [expr {$lp + $wp / 2.0}] [expr {$x + 0.13}] [lindex $logic_rail_p 0]
    } else {
        rect metal1 [expr {$x - 0.13}] [lindex $logic_rail_n 1] [expr {$x + 0.13}] [expr {$ln - $wn / 2.0}]
    }
}

# an output strip down or up to its track, or across from nMOS to pMOS
proc to_track {x side w y {via 1}} {
    global lp ln
    set yc [expr {$side eq "p" ? $lp + $w / 2.0 : $ln - $w / 2.0}]
    if {$side eq "n"} {
        rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.3}] [expr {$x + 0.13}] [expr {$yc + 0.15}]
    }
    cut rect via1 $x $yc
    rect metal2 [expr {$x - 0.13}] [expr {min($yc, $y) - 0.15}] [expr {$x + 0.13}] [expr {max($yc, $y) + 0.15}]
    if {$via} {cut rect via2 $x $y}
}

set lx 19.0
# NOR B: set and qa in, qb out
logic_cell $lx 2.0 0.5 {set qa}
to_rail $lx p 2.0 0.5
to_rail $lx n 2.0 0.5
to_rail [expr {$lx + 2}] n 2.0 0.5
to_track [expr {$lx + 1}] n 0.5 [dict get $track qb]
to_track [expr {$lx + 2}] p 2.0 [dict get $track qb]
# NOR A: rst and qb in, qa out
logic_cell [expr {$lx + 3}] 2.0 0.5 {rst qb}
to_rail [expr {$lx + 3}] p 2.0 0.5
to_rail [expr {$lx + 3}] n 2.0 0.5
to_rail [expr {$lx + 5}] n 2.0 0.5
to_track [expr {$lx + 4}] n 0.5 [dict get $track qa]
to_track [expr {$lx + 5}] p 2.0 [dict get $track qa]
# MBD (load on qb, output open), MB1 (qa to qn), MB2 (qn to q)
foreach {x wp wn in output} [list [expr {$lx + 6}] 1.0 0.5 qb {} [expr {$lx + 8}] 1.0 0.5 qa qn \
                              [expr {$lx + 10}] 2.0 1.0 qn {}] {
    logic_cell $x $wp $wn [list $in]
    to_rail $x p $wp $wn
    to_rail $x n $wp $wn
    set drain [expr {$x + 1}]
    to_track $drain n $wn [expr {$lp + $wp / 2.0}] 0
    cut rect via1 $drain [expr {$lp + $wp / 2.0}]
    if {$output ne ""} {cut rect via2 $drain [dict get $track $output]}
}
set q_x [expr {$lx + 11}]

# tracks
foreach {name x1 x2} [list set 18.3 [expr {$lx + 0.5}] qa [expr {$lx + 1.5}] [expr {$lx + 8.5}] \
                          qn [expr {$lx + 9}] [expr {$lx + 10.5}] qb [expr {$lx + 1}] [expr {$lx + 6.5}] \
                          rst 18.0 [expr {$lx + 3.5}]] {
    hwire rect metal3 [dict get $track $name] [expr {$x1 - 0.1}] [expr {$x2 + 0.1}] 0.26
}

# rails, well and ties
set logic_left [expr {$lx - 0.4}]
set logic_right [expr {$lx + 11.4}]
rect nwell [expr {$lx - 0.5}] 1.0 [expr {$lx + 11.5}] 5.1
rect ntap $lx 4.2 [expr {$lx + 11}] 4.6
rect ntapc [expr {$lx + 0.1}] 4.32 [expr {$lx + 10.9}] 4.48
rect metal1 $logic_left [lindex $logic_rail_p 0] 31.4 [lindex $logic_rail_p 1]
rect ptap $lx -3.4 [expr {$lx + 11}] -3.0
rect ptapc [expr {$lx + 0.1}] -3.28 [expr {$lx + 10.9}] -3.12
rect metal1 $logic_left [lindex $logic_rail_n 0] [expr {$ring_right - 0.3}] [lindex $logic_rail_n 1]

# set from MOM, rst from MOP round the lower edge
set low_route [expr {$ring_low + 0.5}]
hwire rect metal3 $inv_n_y $set_x 18.3 0.4
vwire rect metal3 18.3 $inv_n_y [dict get $track set] 0.4
vwire rect metal3 18.0 [dict get $track rst] $low_route 0.4
hwire rect metal3 $low_route 18.0 [expr {-$set_x}] 0.4
vwire rect metal3 [expr {-$set_x}] $low_route [expr {-$inv_n_y}] 0.4

# SUPPLIES
# vdd rails of both wells and the logic, joined on the right
set vdd_x 31.2
rect metal1 13.7 $rail_low 31.4 $rail_high
rect metal1 -12.8 [expr {-$rail_high}] 31.4 [expr {-$rail_low}]
vwire rect metal2 $vdd_x [expr {-($rail_low + $rail_high) / 2.0}] [expr {($rail_low + $rail_high) / 2.0}]
foreach y [list [expr {($rail_low + $rail_high) / 2.0}] [expr {-($rail_low + $rail_high) / 2.0}] 4.4] {
    cut rect via1 $vdd_x $y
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
pin q metal2 $q_x 0.5
pin vdd metal2 $vdd_x 8.0
pin vss metal1 [expr {$ring_right - 0.5}] 8.0

# WRITE
select top cell
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
