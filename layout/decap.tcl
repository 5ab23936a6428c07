set out build/layout/decap.gds

# SIZES
set side 70.0               ;# CV1..CV8, 7.4 pF each at typical
set pitch 74.0
set columns 4
set rows 2
set vss_bus 20.0            ;# below the array, Metal3 to Metal5
set vdd_bus 12.0            ;# above it, TopMetal1 and TopMetal2

# HELPERS
cellname create decap
load decap
source layout/drawing.tcl

# ARRAY
# Each unit's bottom plate joins one Metal5 sheet on vss and its top plate one
# TopMetal1 sheet on vdd. Outside the MIMs both sheets are only the 4 um gaps
# and the buses, so neither needs a slit.
set gap [expr {$pitch - $side}]
set width [expr {$columns * $pitch}]
set array_low [expr {$vss_bus + $gap / 2.0}]
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        place cap_cmim [expr {($i + 0.5) * $pitch}] [expr {$vss_bus + ($j + 0.5) * $pitch}] w $side l $side
    }
}
set array_high [expr {$vss_bus + $rows * $pitch - $gap / 2.0}]
set height [expr {$array_high + $gap / 2.0 + $vdd_bus}]
rect metal5 [expr {$gap / 2.0 - 0.6}] 0 [expr {$width - $gap / 2.0 + 0.6}] [expr {$array_high + 0.6}]
rect metal6 [expr {$gap / 2.0 + 0.2}] [expr {$array_low + 0.2}] [expr {$width - $gap / 2.0 - 0.2}] $height

# VSS BUS
# Metal3 and Metal4 under the Metal5 bus through Via3 and Via4 patches, the Via4 kept 0.81 um
# off the MIMs
foreach k {3 4} {
    rect metal$k [expr {$gap / 2.0 - 0.6}] 0 [expr {$width - $gap / 2.0 + 0.6}] [expr {$vss_bus - 0.5}]
    patches via$k [expr {$gap / 2.0}] 2.0 [expr {$width - $gap / 2.0}] [expr {$vss_bus - 1.0}] 1.5 0.4
}
pin vss metal5 [expr {$width / 2.0}] [expr {$vss_bus + 0.5}]

# VDD BUS
# TopMetal2 over the TopMetal1 bus through TopVia2 patches
set vdd_low [expr {$array_high + 1.0}]
rect metal7 [expr {$gap / 2.0 + 0.2}] $vdd_low [expr {$width - $gap / 2.0 - 0.2}] $height
patches via6 [expr {$gap / 2.0 + 0.7}] [expr {$vdd_low + 0.5}] [expr {$width - $gap / 2.0 - 0.7}] [expr {$height - 0.5}] 3.86 1.2
pin vdd metal6 [expr {$width / 2.0}] [expr {$array_high + 0.5}]

# SUBSTRATE TIE
# A ring around the block on vss, joined to the vss bus through arrays of cuts along its
# bottom side
foreach {x1 y1 x2 y2} [list 0 0.8 $width 1.6  0 0.8 0.8 [expr {$height - 0.8}] \
        [expr {$width - 0.8}] 0.8 $width [expr {$height - 0.8}]  0 [expr {$height - 1.6}] $width [expr {$height - 0.8}]] {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
foreach k {1 2 3} {
    rect metal[expr {$k + 1}] [expr {$gap / 2.0 - 0.6}] 0.85 [expr {$width - $gap / 2.0 + 0.6}] 1.55
    patches via$k [expr {$gap / 2.0}] 0.95 [expr {$width - $gap / 2.0}] 1.45 1.5 0.4
}

# WRITE
select top cell
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
