# SUCRE level shifter keeper, drawn to sit in the free corner of a level shifter.
# x = 0 is the axis between the two port pads, so a copy flipped left to right swaps low and high;
# y is the level shifter's own, whose vss rail the tap and sources land on.

set cell sucre_keep

# Port pads on met3, at the shifter's latch columns
set pad_x  3.0
set pad_y  13.0

# Device corners: MKS as generated, MKW turned so that its 8 um gate runs up the cell
set mks_x  -1.8
set mks_y  10.0
set mkw_x  0.8
set mkw_y  9.3

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# met1 up to a met3 pad, via1 and via2 stacked
proc pad {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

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

# MKW, turned by 90 degrees: source at the bottom, drain at the top, gate contact strip on the right
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 MKW w 0.42 l 8 nf 1 topc 1 botc 0 \
    guard 0 viagate 0 viasrc 100 viadrn 100 full_metal 1
select cell MKW
rotate 90
move to ${mkw_x}um ${mkw_y}um
select clear

# Substrate tap under the shifter's vss rail
set tap_x1 -3.9
set tap_x2 3.9
rect mvpsubdiff $tap_x1 8.25 $tap_x2 8.6
rect locali [expr {$tap_x1 + 0.02}] 8.3 [expr {$tap_x2 - 0.02}] 8.55
rect mvpsc [expr {$tap_x1 + 0.12}] 8.34 [expr {$tap_x2 - 0.12}] 8.51
rect viali [expr {$tap_x1 + 0.2}] 8.34 [expr {$tap_x2 - 0.2}] 8.51
rect metal1 $tap_x1 7.9 $tap_x2 8.7

# vss: both sources down to the rail
rect metal1 [expr {$mks_x + 0.03}] 8.5 [expr {$mks_x + 0.26}] [expr {$mks_y + 0.5}]
rect metal1 [expr {$mkw_x + 0.13}] 8.5 [expr {$mkw_x + 0.55}] [expr {$mkw_y + 0.2}]

# low: MKS drain, across on li to MKW's gate strip, and on met2 to its pad
set low_y 10.6
set drain_x [expr {$mks_x + 0.935}]
rect locali [expr {$drain_x - 0.085}] [expr {$low_y - 0.15}] [expr {$mkw_x + 0.91}] [expr {$low_y + 0.15}]
via1 $drain_x $low_y
rect metal2 [expr {-$pad_x - 0.21}] [expr {$low_y - 0.16}] [expr {$drain_x + 0.16}] [expr {$low_y + 0.16}]
rect metal2 [expr {-$pad_x - 0.21}] [expr {$low_y - 0.16}] [expr {-$pad_x + 0.21}] $pad_y
pad [expr {-$pad_x}] $pad_y

# high: MKS gate up on met1 to MKW's drain and on to its pad
set gate_x [expr {$mks_x + 0.54}]
set top_y [expr {$mkw_y + 8.435}]
rect locali [expr {$gate_x - 0.085}] [expr {$mks_y + 1.2}] [expr {$gate_x + 0.085}] 11.85
mcon $gate_x 11.7
rect metal1 [expr {$gate_x - 0.115}] 11.55 [expr {$gate_x + 0.115}] [expr {$top_y + 0.15}]
rect metal1 [expr {$gate_x - 0.115}] [expr {$top_y - 0.15}] [expr {$pad_x + 0.16}] [expr {$top_y + 0.15}]
rect metal1 [expr {$pad_x - 0.16}] $pad_y [expr {$pad_x + 0.16}] [expr {$top_y + 0.15}]
pad $pad_x $pad_y

select top cell
flatten $cell
load $cell

# Ports, in the order of the schematic
set index 1
foreach {name x y layer} [list low [expr {-$pad_x}] $pad_y metal3 high $pad_x $pad_y metal3 vss 0.0 8.3 metal1] {
    box values [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $name c $layer
    port make $index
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
