# SUCRE level shifter keeper, in the level shifter's own y, placed in its free corner by the core

set cell sucre_keep

# Port pads on met3, on the shifter's latch columns. They sit at -pad_x (low) and +pad_x (high),
# so a copy flipped left to right swaps them.
set pad_x  3.0
set pad_y  13.0

# Device corners. MKS is as generated; MKW and MKC are turned so that their gates run up the cell.
set mks_x  -1.8
set mks_y  10.0
set mkw_x  -2.3
set mkw_y  12.2
set mkc_x  0.8
set mkc_y  9.3

source layout/procs.tcl

proc nfet {name x y w l} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name w $w l $l nf 1 topc 1 botc 0 \
        guard 0 viagate 0 viasrc 100 viadrn 100 full_metal 1
}

cellname create ${cell}_draw
load ${cell}_draw
snap internal

# MKS: source strip on the left, drain on the right, gate contact on top.
# Its diffusion's lower left corner sits 0.13 um above the generator's origin.
nfet MKS $mks_x [expr {$mks_y - 0.13}] 1 0.5

# MKW and MKC, turned by 90 degrees: a contact at each end, the gate contact strip on the right
proc turned {name x y l} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name w 0.42 l $l nf 1 topc 1 botc 0 \
        guard 0 viagate 0 viasrc 100 viadrn 100 full_metal 1
    select cell $name
    rotate 90
    move to ${x}um ${y}um
    select clear
}
turned MKW $mkw_x $mkw_y 2
turned MKC $mkc_x $mkc_y 8

# Substrate tap under the shifter's vss rail
set tap_x1 -3.9
set tap_x2 3.9
rect mvpsubdiff $tap_x1 8.25 $tap_x2 8.6
rect locali [expr {$tap_x1 + 0.02}] 8.3 [expr {$tap_x2 - 0.02}] 8.55
rect mvpsc [expr {$tap_x1 + 0.12}] 8.34 [expr {$tap_x2 - 0.12}] 8.51
rect viali [expr {$tap_x1 + 0.2}] 8.34 [expr {$tap_x2 - 0.2}] 8.51
rect metal1 $tap_x1 7.9 $tap_x2 8.7

# vss: MKS's source and MKC's lower end straight down to the rail, MKC's upper end down the
# right edge, MKW's upper end down the left edge
set mkc_top [expr {$mkc_y + 8.435}]
set mkw_top [expr {$mkw_y + 2.435}]
rect metal1 [expr {$mks_x + 0.03}] 8.5 [expr {$mks_x + 0.26}] [expr {$mks_y + 0.5}]
rect metal1 [expr {$mkc_x + 0.13}] 8.5 [expr {$mkc_x + 0.55}] [expr {$mkc_y + 0.2}]
rect metal1 [expr {$mkc_x + 0.13}] [expr {$mkc_top - 0.15}] $tap_x2 [expr {$mkc_top + 0.15}]
rect metal1 [expr {$tap_x2 - 0.3}] 8.5 $tap_x2 [expr {$mkc_top + 0.15}]
rect metal1 $tap_x1 [expr {$mkw_top - 0.15}] [expr {$mkw_x + 0.55}] [expr {$mkw_top + 0.15}]
rect metal1 $tap_x1 8.5 [expr {$tap_x1 + 0.3}] [expr {$mkw_top + 0.15}]

# low: MKS drain, across on li to MKC's gate strip, on met2 to its pad, and on met1 from the
# pad to MKW's gate strip
set low_y 10.6
set drain_x [expr {$mks_x + 0.935}]
rect locali [expr {$drain_x - 0.085}] [expr {$low_y - 0.15}] [expr {$mkc_x + 0.91}] [expr {$low_y + 0.15}]
via1 $drain_x $low_y
rect metal2 [expr {-$pad_x - 0.21}] [expr {$low_y - 0.16}] [expr {$drain_x + 0.16}] [expr {$low_y + 0.16}]
rect metal2 [expr {-$pad_x - 0.21}] [expr {$low_y - 0.16}] [expr {-$pad_x + 0.21}] $pad_y
pad [expr {-$pad_x}] $pad_y
set gate_y 13.5
mcon [expr {$mkw_x + 0.825}] $gate_y
rect metal1 [expr {-$pad_x - 0.16}] $pad_y [expr {-$pad_x + 0.16}] [expr {$gate_y + 0.15}]
rect metal1 [expr {-$pad_x - 0.16}] [expr {$gate_y - 0.15}] [expr {$mkw_x + 0.94}] [expr {$gate_y + 0.15}]

# high: MKS gate on li to MKW's lower end, then on met1 across to its pad
set gate_x [expr {$mks_x + 0.54}]
set bottom_y [expr {$mkw_y + 0.145}]
rect locali [expr {$mkw_x + 0.3}] [expr {$mks_y + 1.19}] [expr {$gate_x + 0.25}] [expr {$mks_y + 1.36}]
rect locali [expr {$mkw_x + 0.3}] [expr {$mks_y + 1.19}] [expr {$mkw_x + 0.47}] [expr {$bottom_y + 0.085}]
rect metal1 [expr {$mkw_x + 0.13}] [expr {$bottom_y - 0.15}] [expr {$pad_x + 0.16}] [expr {$bottom_y + 0.15}]
rect metal1 [expr {$pad_x - 0.16}] [expr {$bottom_y - 0.15}] [expr {$pad_x + 0.16}] $pad_y
pad $pad_x $pad_y

select top cell
flatten $cell
load $cell

# Ports, in the order of the schematic
set index 1
foreach {name x y layer} [list low [expr {-$pad_x}] $pad_y metal3 high $pad_x $pad_y metal3 vss 0.0 8.3 metal1] {
    pin $name $index $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    port class bidirectional
    port use [expr {$name eq "vss" ? "ground" : "signal"}]
    incr index
}

file mkdir build/layout
cd build/layout
save $cell
gds write $cell
cd ../..

select top cell
drc style drc(full)
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "  $why ([llength $boxes])"
}
quit -noprompt
