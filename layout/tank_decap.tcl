proc tank_decap {x0 y0} {
    # SIZES
    set finger_l 0.8
    set finger_w 10.76          ;# one row between two bands of poly contacts
    set rows 10
    set groups {15 29 29 15}    ;# fingers a group, a substrate tie between groups
    set width 110.0
    set height 117.0
    set strap 8.0               ;# vss strap on the left edge, metal3 to metal6

    set pitch [expr {$finger_l + 0.38}]
    set row_pitch [expr {$finger_w + 0.8}]
    set right [expr {$x0 + $width - 0.3}]
    set top [expr {$y0 + $height}]
    set strap_x [expr {$x0 + $strap}]
    set bar_x [expr {$strap_x + 0.24}]
    set plane_x [expr {$strap_x + 1.64}]

    # bands between the rows, and the vddt bars over them
    set bands {}
    set bar_low {}
    set bar_high {}
    for {set r 0} {$r <= $rows} {incr r} {
        set yb [expr {$y0 + 0.3 + $r * $row_pitch}]
        lappend bands $yb
        lappend bar_low [expr {max($yb - 0.6, $y0 + 0.3)}]
        lappend bar_high [expr {min($yb + 1.4, $top - 0.3)}]
    }

    # Magic reads a Via1 or TopVia1 array at minimum spacing back from GDS as one
    # contact and lumps it at its centre, so these are drawn as patches a few um
    # long, 0.3 um or more apart, each of which stays a contact of its own.

    # FINGERS
    # Each finger is a poly column over the whole height, contacted in every
    # band, so its current enters the bars right where it lies.
    set span [expr {0.9 * ([llength $groups] - 1)}]
    foreach n $groups {
        set span [expr {$span + $n * $pitch + 0.38}]
    }
    set gx [expr {$x0 + ($width - $span) / 2.0}]
    set patch [expr {$pitch >= 1.38 ? 1.03 : 0.62}]   ;# three or two Via1 columns a finger
    set ties {}
    foreach n $groups {
        set gx1 [expr {$gx + $n * $pitch + 0.38}]
        for {set k 0} {$k < $n} {incr k} {
            set fx [expr {$gx + 0.38 + $k * $pitch}]
            rect poly $fx [expr {$y0 + 0.3}] [expr {$fx + $finger_l}] [expr {$top - 0.3}]
            foreach yb $bands {
                rect pc [expr {$fx + 0.07}] [expr {$yb + 0.14}] [expr {$fx + $finger_l - 0.07}] [expr {$yb + 0.66}]
            }
        }
        # one Via1 patch over every four gate contacts of a band
        for {set k 0} {$k < $n} {incr k 4} {
            set last [expr {min($k + 3, $n - 1)}]
            set xa [expr {$gx + 0.38 + $k * $pitch + ($finger_l - $patch) / 2.0}]
            set xb [expr {$gx + 0.38 + $last * $pitch + ($finger_l + $patch) / 2.0}]
            foreach yb $bands {
                rect via1 $xa [expr {$yb + 0.09}] $xb [expr {$yb + 0.71}]
            }
        }
        for {set r 0} {$r < $rows} {incr r} {
            set ya [expr {[lindex $bands $r] + 0.8}]
            set yt [expr {$ya + $finger_w}]
            rect ndiff $gx $ya $gx1 $yt
            for {set k 0} {$k <= $n} {incr k} {
                set sx [expr {$gx + 0.19 + $k * $pitch}]
                rect ndc [expr {$sx - 0.08}] [expr {$ya + 0.18}] [expr {$sx + 0.08}] [expr {$yt - 0.18}]
                rect metal1 [expr {$sx - 0.15}] [expr {$ya + 0.13}] [expr {$sx + 0.15}] [expr {$yt - 0.13}]
                rect via1 [expr {$sx - 0.1}] [expr {$ya + 0.89}] [expr {$sx + 0.1}] [expr {$yt - 0.89}]
            }
        }
        foreach yb $bands {
            rect metal1 [expr {$gx - 0.03}] [expr {$yb + 0.09}] [expr {$gx1 + 0.03}] [expr {$yb + 0.71}]
        }
        lappend ties [expr {$gx1 + 0.45}]
        set gx [expr {$gx1 + 0.9}]
    }

    # SUBSTRATE TIES
    # Columns between the groups keep every finger within 20 um of a tie (LU.b).
    foreach tx [lrange $ties 0 end-1] {
        rect ptap [expr {$tx - 0.15}] [expr {$y0 + 0.32}] [expr {$tx + 0.15}] [expr {$top - 0.32}]
        rect ptapc [expr {$tx - 0.08}] [expr {$y0 + 0.39}] [expr {$tx + 0.08}] [expr {$top - 0.39}]
        rect metal1 [expr {$tx - 0.15}] [expr {$y0 + 0.34}] [expr {$tx + 0.15}] [expr {$top - 0.34}]
        for {set r 0} {$r < $rows} {incr r} {
            set ya [expr {[lindex $bands $r] + 0.8}]
            rect via1 [expr {$tx - 0.1}] [expr {$ya + 0.89}] [expr {$tx + 0.1}] [expr {$ya + $finger_w - 0.89}]
        }
    }

    # VSS PLATES AND VDDT BARS
    # Metal2 to metal5 alternate between a vss plate over each row and a vddt
    # bar over each band. The plates join the strap, the bars stop short of it.
    for {set k 2} {$k <= 5} {incr k} {
        set start [expr {$k == 2 ? $x0 + 0.3 : $bar_x}]
        foreach low $bar_low high $bar_high {
            rect metal$k $start $low $right $high
        }
        for {set r 0} {$r < $rows} {incr r} {
            set low [expr {[lindex $bar_high $r] + 0.24}]
            set high [expr {[lindex $bar_low [expr {$r + 1}]] - 0.24}]
            rect metal$k [expr {$k == 2 ? $x0 + 0.3 : $x0}] $low $right $high
            if {$k > 2} {
                rect via[expr {$k - 1}] [expr {$x0 + 0.35}] [expr {$low + 0.05}] [expr {$right - 0.05}] [expr {$high - 0.05}]
            }
        }
        if {$k > 2} {
            rect metal$k $x0 $y0 $strap_x $top
            if {$k > 3} {
                rect via[expr {$k - 1}] [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$strap_x - 0.05}] [expr {$top - 0.05}]
            }
            foreach low $bar_low high $bar_high {
                rect via[expr {$k - 1}] [expr {$bar_x + 0.05}] [expr {$low + 0.05}] [expr {$right - 0.05}] [expr {$high - 0.05}]
            }
        }
    }

    # MIM
    # One unit a row on the vss plate, its top plate under the vddt plane.
    set mim_x0 [expr {$plane_x + 0.6}]
    set mim_x1 [expr {$right - 0.6}]
    set mim_l [expr {$row_pitch - 2.48 - 1.2}]
    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {([lindex $bar_high $r] + [lindex $bar_low [expr {$r + 1}]]) / 2.0}]
        place cap_cmim [expr {($mim_x0 + $mim_x1) / 2.0}] $cy w [expr {$mim_x1 - $mim_x0}] l $mim_l
    }

    # TOPMETAL1
    # vss on the strap, and a vddt plane over the rest that the bars feed
    rect metal6 $x0 $y0 $strap_x $top
    rect metal6 $plane_x $y0 [expr {$x0 + $width}] $top
    set limit_x [expr {$strap_x - 0.32}]
    set limit_y [expr {$top - 0.32}]
    for {set vx [expr {$x0 + 0.32}]} {$vx + 0.62 <= $strap_x - 0.32} {set vx [expr {$vx + 4.0}]} {
        for {set vy [expr {$y0 + 0.32}]} {$vy + 0.62 <= $top - 0.32} {set vy [expr {$vy + 4.0}]} {
            rect via5 $vx $vy [expr {min($vx + 3.4, $limit_x)}] [expr {min($vy + 3.4, $limit_y)}]
        }
    }
    set limit_x [expr {$right - 0.02}]
    foreach low $bar_low high $bar_high {
        set limit_y [expr {min($high, $top - 0.32)}]
        for {set vx [expr {$plane_x + 0.32}]} {$vx + 0.62 <= $right - 0.02} {set vx [expr {$vx + 4.0}]} {
            for {set vy [expr {max($low, $y0 + 0.32)}]} {$vy + 0.62 <= min($high, $top - 0.32)} {set vy [expr {$vy + 4.0}]} {
                rect via5 $vx $vy [expr {min($vx + 3.4, $limit_x)}] [expr {min($vy + 3.4, $limit_y)}]
            }
        }
    }

    # TOPMETAL2
    # vddt over the whole block, with a 2 um hole every 27.5 um so that the plane
    # stays within the 30 um that TopMetal2 may run without a slit. TopVia2 keeps
    # 1 um off the holes.
    set holes_x {27.5 55.0 82.5}
    set holes_y {29.25 58.5 87.75}
    foreach {layer start half} [list metal7 $x0 1.0 via6 $plane_x 2.0] {
        set ys [list $y0]
        foreach hy $holes_y {
            lappend ys [expr {$y0 + $hy - $half}] [expr {$y0 + $hy + $half}]
        }
        lappend ys $top
        for {set i 0} {$i < [llength $ys] - 1} {incr i} {
            set low [lindex $ys $i]
            set high [lindex $ys [expr {$i + 1}]]
            set xa $start
            if {$i % 2} {
                foreach hx $holes_x {
                    rect $layer $xa $low [expr {$x0 + $hx - $half}] $high
                    set xa [expr {$x0 + $hx + $half}]
                }
            }
            rect $layer $xa $low [expr {$x0 + $width}] $high
        }
    }
    return [list vss [list $x0 $y0 $strap_x $top] vddt [list $x0 [expr {$top - 12.0}] [expr {$x0 + $width}] $top]]
}
