# SUCRE RX half: series switch MR (pmut to rx) and shunt MS (rx to vss)
# 0,0 is the lower left corner of the cell box, which includes the HV marker around the ring.

set cell sucre_rx

# Sizes
set mr_w     10.0   ;# MR finger width, 100/10
set ms_w     13.5   ;# MS finger width, 135/10
set length   0.5
set width    15.0
set height   31.0
set margin   0.185  ;# HV marker beyond the tap ring
set ring     0.5
set cx       8.9    ;# centre column of both devices
set ms_cy    8.6
set mr_cy    22.635

# MR keeps pmut metal on the upper half of its strips and rx metal on the lower half,
# and shortens its diffusion contacts. The ten interleaved strips otherwise give 9.4 fF
# from pmut to rx, against 3.6 fF this way for a few ohms more.
set mr_strips {viadrn -50 viasrc +50 diffcov 70}

source layout/procs.tcl

# Source and drain strip centres from the left, generator pitch 0.79 at L 0.5
proc strip {cx i} {
    return [expr {$cx - 3.95 + 0.79 * $i}]
}

proc nfet {cx cy w l {extra {}}} {
    set defaults [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
    set params [dict merge $defaults [list w $w l $l nf 10 guard 0 topc 0 botc 1 \
        full_metal 1 viagate 0] $extra]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 {*}$params]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $name child 0 0
}

# Gate strap on li under the strips, with a stack up to met2 at its left end
proc gate_strap {cx y1 y2 xstack} {
    rect locali $xstack $y1 [expr {$cx + 3.8}] $y2
    rect metal1 $xstack $y1 [expr {$xstack + 1.0}] $y2
    rect metal2 $xstack $y1 [expr {$xstack + 1.0}] $y2
    rect viali [expr {$xstack + 0.1}] [expr {$y1 + 0.1}] [expr {$xstack + 0.9}] [expr {$y2 - 0.1}]
    rect via1 [expr {$xstack + 0.1}] [expr {$y1 + 0.05}] [expr {$xstack + 0.9}] [expr {$y2 - 0.05}]
}

load ${cell}_draw

# Devices
nfet $cx $mr_cy $mr_w $length $mr_strips
nfet $cx $ms_cy $ms_w $length
set mr_bottom [expr {$mr_cy - $mr_w / 2 + 0.155}]
set mr_top    [expr {$mr_cy + $mr_w / 2 + 0.155}]
set ms_bottom [expr {$ms_cy - $ms_w / 2 + 0.155}]
set ms_top    [expr {$ms_cy + $ms_w / 2 + 0.155}]

# Substrate ring
set x1 $margin
set y1 $margin
set x2 [expr {$width - $margin}]
set y2 [expr {$height - $margin}]
foreach layer {mvpsd locali metal1} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $ring}]
    rect $layer $x1 [expr {$y2 - $ring}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $ring}] $y2
    rect $layer [expr {$x2 - $ring}] $y1 $x2 $y2
}
set in 0.165
set out [expr {$ring - 0.165}]
foreach layer {mvpsc viali} {
    rect $layer [expr {$x1 + $in}] [expr {$y1 + $in}] [expr {$x2 - $in}] [expr {$y1 + $out}]
    rect $layer [expr {$x1 + $in}] [expr {$y2 - $out}] [expr {$x2 - $in}] [expr {$y2 - $in}]
    rect $layer [expr {$x1 + $in}] [expr {$y1 + $in}] [expr {$x1 + $out}] [expr {$y2 - $in}]
    rect $layer [expr {$x2 - $out}] [expr {$y1 + $in}] [expr {$x2 - $in}] [expr {$y2 - $in}]
}

# pmut: MR source strips up to a bus at the top edge
set pmut_y1 [expr {$mr_top + 0.9}]
set pmut_y2 [expr {$pmut_y1 + 0.8}]
set left  [expr {$cx - 4.065}]
set right [expr {$cx + 4.065}]
for {set i 0} {$i <= 10} {incr i 2} {
    set x [strip $cx $i]
    rect metal1 [expr {$x - 0.115}] [expr {$mr_top - 1.0}] [expr {$x + 0.115}] $pmut_y2
}
rect metal1 $left $pmut_y1 $right $pmut_y2
rect metal2 $left $pmut_y1 $right $height
rect via1 [expr {$left + 0.1}] [expr {$pmut_y1 + 0.1}] [expr {$right - 0.1}] [expr {$pmut_y2 - 0.1}]

# rx: drain strips of both devices meet on a bar between them, out to the right edge
set rx_y1 [expr {$ms_top + 0.4}]
set rx_y2 [expr {$rx_y1 + 1.0}]
set rx_x1 [expr {[strip $cx 1] - 0.115}]
set rx_x2 [expr {$width - 1.3}]
for {set i 1} {$i <= 9} {incr i 2} {
    set x [strip $cx $i]
    rect metal1 [expr {$x - 0.115}] $rx_y1 [expr {$x + 0.115}] [expr {$mr_bottom + 1.0}]
    rect metal1 [expr {$x - 0.115}] $ms_top [expr {$x + 0.115}] $rx_y2
}
rect metal1 $rx_x1 $rx_y1 $rx_x2 $rx_y2
rect metal2 $rx_x1 $rx_y1 $width $rx_y2
rect metal2 [expr {$width - 1.5}] [expr {$rx_y1 - 0.5}] $width [expr {$rx_y2 + 0.5}]
rect via1 [expr {$rx_x1 + 0.1}] [expr {$rx_y1 + 0.1}] [expr {$rx_x2 - 0.1}] [expr {$rx_y2 - 0.1}]

# vss: MS source strips down to the ring
set vss_x1 4.8
set vss_x2 [expr {$width - 1.3}]
set vss_y2 1.2
for {set i 0} {$i <= 10} {incr i 2} {
    set x [strip $cx $i]
    rect metal1 [expr {$x - 0.115}] $vss_y2 [expr {$x + 0.115}] [expr {$ms_bottom + 0.5}]
}
rect metal1 $vss_x1 $margin $vss_x2 $vss_y2
rect metal2 $vss_x1 0 $vss_x2 $vss_y2
rect via1 [expr {$vss_x1 + 0.1}] [expr {$margin + 0.1}] [expr {$vss_x2 - 0.1}] [expr {$vss_y2 - 0.1}]

# Gates: rx_on down the far left, shunt_on next to it
set top [expr {$mr_bottom - 0.19}]
gate_strap $cx [expr {$top - 0.5}] $top 1.4
rect metal2 1.4 0 2.4 $top
set top [expr {$ms_bottom - 0.19}]
gate_strap $cx [expr {$top - 0.5}] $top 3.0
rect metal2 3.0 0 4.0 $top

# Flatten and label
flatten $cell
load $cell
pin pmut     1 metal2 $left [expr {$height - 1.0}] $right $height
pin rx       2 metal2 [expr {$width - 1.5}] [expr {$rx_y1 - 0.5}] $width [expr {$rx_y2 + 0.5}]
pin rx_on    3 metal2 1.4 0 2.4 1.0
pin shunt_on 4 metal2 3.0 0 4.0 1.0
pin vss      5 metal2 $vss_x1 0 $vss_x2 $vss_y2

file mkdir build/layout
cellname filepath $cell build/layout
save
gds write build/layout/$cell.gds
quit -noprompt
