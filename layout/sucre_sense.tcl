# SUCRE PMUT sense cell: enabled inverter of 5 V devices on vdd18
# 0,0 is the lower left corner of the cell box, which includes the HV marker.

set cell sucre_sense

# Sizes
set height  8.6
set yc      4.2     ;# common device centre row, all drain strips overlap here
set mn1_x   1.395
set mn2_x   4.215   ;# clears the 0.7 um HV tip implant spacing to MN1
set mp2_x   8.78    ;# 1.5 um from the MN2 ring to the n-well
set mp1_x   11.41   ;# shares a tap column with MP2, pitch 2.63
set gap     6.2     ;# pmut_low drop between the MN2 ring and the n-well

source layout/procs.tcl

proc device {type x y params} {
    set defaults [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults]
    set params [dict merge $defaults [list nf 1 guard 1] $params]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 {*}$params]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

# m1 pad with a via1 array and met2 down to the bottom edge
proc drop {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 0 $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

load ${cell}_draw

# Devices, drain on the left strip. Sources that only go to the ring carry no met1,
# so the drain links can cross them.
device nfet $mn1_x $yc {w 4 l 0.5 topc 1 botc 0 viasrc 0}
device nfet $mn2_x $yc {w 1 l 0.5 topc 0 botc 1 viasrc 0}
device pfet $mp2_x $yc {w 1 l 1 topc 1 botc 0}
device pfet $mp1_x $yc {w 1 l 1 topc 0 botc 1 viasrc 0}

# Sources to their rings on li, and the two p-tap rings joined
set y1 [expr {$yc - 0.115}]
set y2 [expr {$yc + 0.115}]
rect locali [expr {$mn1_x + 0.98}] [expr {$yc + 1.0}] [expr {$mn2_x - 0.98}] [expr {$yc + 1.3}]
rect locali [expr {$mn1_x + 0.31}] $y1 [expr {$mn1_x + 1.15}] $y2
rect locali [expr {$mn2_x + 0.31}] $y1 [expr {$mn2_x + 1.15}] $y2
rect locali [expr {$mp1_x + 0.56}] $y1 [expr {$mp1_x + 1.4}] $y2

# pmut_low: drains of MN1, MN2 and MP2, dropped in the gap before the n-well
rect metal1 [expr {$mn1_x - 0.51}] $y1 [expr {$mp2_x - 0.53}] $y2
drop [expr {$gap - 0.5}] [expr {$yc - 0.5}] [expr {$gap + 0.5}] [expr {$yc + 0.5}]

# stack: MP2 source to MP1 drain
rect metal1 [expr {$mp2_x + 0.53}] $y1 [expr {$mp1_x - 0.53}] $y2

# pmut: top gates of MN1 and MP2 to a bar under the top edge
set bar_y1 [expr {$yc + 3.3}]
set bar_y2 [expr {$yc + 3.8}]
rect metal1 [expr {$mn1_x - 0.23}] [expr {$yc + 2.0}] [expr {$mn1_x + 0.23}] $bar_y2
rect metal1 [expr {$mp2_x - 0.25}] [expr {$yc + 0.5}] [expr {$mp2_x + 0.25}] $bar_y2
rect metal1 [expr {$mn1_x - 0.23}] $bar_y1 [expr {$mp2_x + 0.25}] $bar_y2
set pmut_x1 [expr {$gap - 1.5}]
set pmut_x2 [expr {$gap + 1.5}]
rect metal2 $pmut_x1 $bar_y1 $pmut_x2 $height
rect via1 [expr {$pmut_x1 + 0.1}] [expr {$bar_y1 + 0.1}] [expr {$pmut_x2 - 0.1}] [expr {$bar_y2 - 0.1}]

# well_rx: bottom gates of MN2 and MP1 to a bar near the bottom edge
set bar_y1 [expr {$yc - 3.6}]
set bar_y2 [expr {$yc - 3.1}]
rect metal1 [expr {$mn2_x - 0.23}] $bar_y1 [expr {$mn2_x + 0.23}] [expr {$yc - 0.5}]
rect metal1 [expr {$mp1_x - 0.25}] $bar_y1 [expr {$mp1_x + 0.25}] [expr {$yc - 0.5}]
rect metal1 [expr {$mn2_x - 0.5}] $bar_y1 [expr {$mp1_x + 0.25}] $bar_y2
drop [expr {$mn2_x - 0.5}] $bar_y1 [expr {$mn2_x + 0.5}] $bar_y2

# vss from the bottom of the MN1 ring
rect viali [expr {$mn1_x - 0.4}] [expr {$yc - 2.895}] [expr {$mn1_x + 0.4}] [expr {$yc - 2.725}]
drop [expr {$mn1_x - 0.5}] [expr {$yc - 3.6}] [expr {$mn1_x + 0.5}] [expr {$yc - 2.6}]

# vdd18 from the bottom of the MP1 ring
rect viali [expr {$mp1_x + 0.6}] [expr {$yc - 1.42}] [expr {$mp1_x + 1.3}] [expr {$yc - 1.25}]
drop [expr {$mp1_x + 0.55}] [expr {$yc - 2.2}] [expr {$mp1_x + 1.55}] [expr {$yc - 1.2}]

# Flatten and label
flatten $cell
load $cell
pin pmut     1 metal2 $pmut_x1 [expr {$height - 1.0}] $pmut_x2 $height
pin well_rx  2 metal2 [expr {$mn2_x - 0.5}] 0 [expr {$mn2_x + 0.5}] 1.0
pin pmut_low 3 metal2 [expr {$gap - 0.5}] 0 [expr {$gap + 0.5}] 1.0
pin vdd18    4 metal2 [expr {$mp1_x + 0.55}] 0 [expr {$mp1_x + 1.55}] 1.0
pin vss      5 metal2 [expr {$mn1_x - 0.5}] 0 [expr {$mn1_x + 0.5}] 1.0

file mkdir build/layout
cellname filepath $cell build/layout
save
gds write build/layout/$cell.gds
quit -noprompt
