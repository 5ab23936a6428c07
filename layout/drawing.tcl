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

# Arrays of cuts over a whole area from metal level a up to level b. Each
# via is drawn as patches a little apart: Magic reads an array at minimum
# spacing back from GDS as one contact at its centre, which would send the
# whole current through one point. TopMetal1 must overlap a TopVia1 area by
# 0.35 um and Metal5 by 0.1 um.
proc patches {via x1 y1 x2 y2 size gap} {
    set nx [expr {max(1, int(floor(($x2 - $x1 + $gap) / ($size + $gap))))}]
    set ny [expr {max(1, int(floor(($y2 - $y1 + $gap) / ($size + $gap))))}]
    set px [expr {($x2 - $x1 - ($nx - 1) * $gap) / $nx}]
    set py [expr {($y2 - $y1 - ($ny - 1) * $gap) / $ny}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set xa [expr {$x1 + $i * ($px + $gap)}]
            set ya [expr {$y1 + $j * ($py + $gap)}]
            rect $via $xa $ya [expr {$xa + $px}] [expr {$ya + $py}]
        }
    }
}

proc cuts {a b x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]
    set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]
    set yb [expr {max($y1,$y2)}]
    for {set k $a} {$k < $b} {incr k} {
        set upper [expr {$k + 1}]
        switch $k {
            5 {
                rect metal5 $xa $ya $xb $yb
                rect metal6 [expr {$xa-0.35}] [expr {$ya-0.35}] [expr {$xb+0.35}] [expr {$yb+0.35}]
                patches via5 [expr {$xa+0.1}] [expr {$ya+0.1}] [expr {$xb-0.1}] [expr {$yb-0.1}] 1.26 0.6
            }
            6 {
                rect metal6 $xa $ya $xb $yb
                rect metal7 $xa $ya $xb $yb
                patches via6 $xa $ya $xb $yb 3.86 1.2
            }
            default {
                rect metal$k [expr {$xa-0.05}] [expr {$ya-0.05}] [expr {$xb+0.05}] [expr {$yb+0.05}]
                rect metal$upper [expr {$xa-0.05}] [expr {$ya-0.05}] [expr {$xb+0.05}] [expr {$yb+0.05}]
                patches via$k $xa $ya $xb $yb 1.5 0.4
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
