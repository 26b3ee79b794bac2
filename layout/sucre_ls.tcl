# SUCRE 1.8 V to 5 V level shifter, 0,0 at the lower left corner

set cell sucre_ls

# Sizes (um)
set width   34.0
set height  24.9
set pin_w   1.0

# Rails: bottom and top edge of each met1 rail
set vdd18_rail {0.0 0.8}
set vss_rail   {6.7 8.7}
set vdd5_rail  {23.7 24.9}

# Diffusion edges the device rows are aligned to
set lv_p_top    2.2     ;# 1.8 V PMOS diffusion top
set lv_n_bottom 5.9     ;# 1.8 V NMOS diffusion bottom
set hv_n_top    14.3    ;# 5 V NMOS diffusion top
set hv_p_bottom 17.5    ;# 5 V PMOS diffusion bottom

# Pin strips on met2, left edges
set in_x       1.6
set out_x      3.3
set out_slow_x 5.4
set out_b_x    22.2

source layout/procs.tcl

# Substrate or well tap strip under a rail, contacted up to met1
proc tap {diff contact x1 y1 x2 y2} {
    set ym [expr {($y1 + $y2) / 2.0}]
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.02}] [expr {$ym - 0.125}] [expr {$x2 - 0.02}] [expr {$ym + 0.125}]
    rect $contact [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
}

# Generated device with its diffusion lower left corner at x y.
# The offsets are where each generator puts the diffusion inside its bounding box.
# Note that the generator takes w per finger.
proc device {name kind x y params} {
    array set offset {
        nlv  {0.0  0.44 sky130_fd_pr__nfet_01v8       {topc 0 botc 1}}
        plv  {0.18 0.31 sky130_fd_pr__pfet_01v8       {topc 1 botc 0}}
        nhv  {0.0  0.13 sky130_fd_pr__nfet_g5v0d10v5  {topc 1 botc 0}}
        nhv2 {0.0  0.44 sky130_fd_pr__nfet_g5v0d10v5  {topc 1 botc 1}}
        phv  {0.18 0.5  sky130_fd_pr__pfet_g5v0d10v5  {topc 0 botc 1}}
    }
    lassign $offset($kind) dx dy model contacts
    box values [expr {$x - $dx}]um [expr {$y - $dy}]um [expr {$x - $dx}]um [expr {$y - $dy}]um
    magic::gencell sky130::$model $name {*}$params {*}$contacts \
        guard 0 viagate 0 viasrc 100 viadrn 100 full_metal 1
}

# Poly resistor laid horizontally with its lower left corner at x y
proc resistor {name x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name l 20 guard 0
    select cell $name
    rotate 90
    move to ${x}um ${y}um
    select clear
}

cellname create ${cell}_draw
load ${cell}_draw
snap internal

# 1.8 V input, set and reset inverters
set lv_p_small [expr {$lv_p_top - 0.42}]
set in_col  1.5
set set_col 2.9
set rst_col 4.3
device MIP   plv $in_col  [expr {$lv_p_top - 1.0}] {w 1 l 0.15 nf 1}
device MIN   nlv $in_col  $lv_n_bottom {w 0.5 l 0.15 nf 1}
device MSETP plv $set_col $lv_p_small {w 0.42 l 0.15 nf 1}
device MSETN nlv $set_col $lv_n_bottom {w 0.42 l 0.15 nf 1}
device MRSTP plv $rst_col $lv_p_small {w 0.42 l 0.15 nf 1}
device MRSTN nlv $rst_col $lv_n_bottom {w 0.42 l 0.15 nf 1}

# Release resistors, RRST offset to the right so its return stub clears RSET
resistor RSET 6.6 4.0
resistor RRST 8.1 5.95

# 5 V output, slow output and drive inverters
device MOP   phv 1.4   $hv_p_bottom {w 6 l 0.5 nf 4}
device MON   nhv 2.19  [expr {$hv_n_top - 5.0}] {w 5 l 0.5 nf 2}
device MSP   phv 5.5   $hv_p_bottom {w 0.42 l 1.5 nf 1}
device MSN   nhv 5.6   [expr {$hv_n_top - 5.0}] {w 5 l 0.5 nf 2}
device MBPL  phv 8.2   $hv_p_bottom {w 2 l 0.5 nf 1}
device MBNL  nhv 8.2   [expr {$hv_n_top - 1.0}] {w 1 l 0.5 nf 1}
device MBPR  phv 18.8  $hv_p_bottom {w 2 l 0.5 nf 1}
device MBNR  nhv 18.8  [expr {$hv_n_top - 1.0}] {w 1 l 0.5 nf 1}
device MOBP  phv 20.5  $hv_p_bottom {w 6 l 0.5 nf 4}
device MOBN  nhv 21.29 [expr {$hv_n_top - 5.0}] {w 5 l 0.5 nf 2}

# Latch. Each pull-down and its cascode share one four-finger diffusion:
# vss, pull-down, mid, cascode, drain, cascode, mid, pull-down, vss.
set stack_r 10.3
set stack_l 14.35
device MPR   phv [expr {$stack_r + 1.58}] $hv_p_bottom {w 0.42 l 1 nf 1}
device MPL   phv [expr {$stack_l + 0.29}] $hv_p_bottom {w 0.42 l 1 nf 1}
device STACKR nhv2 $stack_r [expr {$hv_n_top - 3.0}] {w 3 l 0.5 nf 4}
device STACKL nhv2 $stack_l [expr {$hv_n_top - 3.0}] {w 3 l 0.5 nf 4}

# Wells and taps
rect nwell 0.8 0.05 5.5 2.7
tap nsubdiff nsc 1.2 0.25 5.2 0.6
tap psubdiff psc 1.2 6.75 5.2 7.05
tap mvpsubdiff mvpsc 2.0 8.25 23.5 8.6
rect nwell 1.05 17.0 24.3 24.6
tap mvnsubdiff mvnsc 1.5 23.9 23.8 24.25

# Rails
foreach rail [list $vdd18_rail $vss_rail $vdd5_rail] {
    rect metal1 0 [lindex $rail 0] $width [lindex $rail 1]
}

# 1.8 V sources to the rails
foreach x [list [expr {$in_col + 0.47}] [expr {$set_col + 0.03}] [expr {$rst_col + 0.03}]] {
    rect metal1 $x 0.4 [expr {$x + 0.23}] [expr {$lv_p_top - 0.3}]
    rect metal1 $x [expr {$lv_n_bottom + 0.3}] [expr {$x + 0.23}] 7.0
}

# 1.8 V gates, li from the PMOS pad down to the NMOS pad
foreach x [list $in_col $set_col $rst_col] {
    rect locali [expr {$x + 0.2}] [expr {$lv_p_top + 0.235}] [expr {$x + 0.53}] [expr {$lv_n_bottom - 0.19}]
}

# 1.8 V signal tracks on met1 between the rows
set track_reset     2.8
set track_set       3.3
set track_in        3.8
set track_in_b      4.3
set track_set_tail  4.8
set track_reset_tail 5.3
proc track {y x1 x2} { rect metal1 $x1 $y $x2 [expr {$y + 0.3}] }

# in_b: input inverter drains to the set inverter gate
rect metal1 [expr {$in_col + 0.03}] [expr {$lv_p_top - 0.9}] [expr {$in_col + 0.26}] [expr {$lv_n_bottom + 0.4}]
track $track_in_b [expr {$in_col + 0.03}] [expr {$set_col + 0.51}]
mcon [expr {$set_col + 0.365}] [expr {$track_in_b + 0.15}]

# in: input inverter and reset inverter gates, via up to the pin strip
rect locali [expr {$in_col + 0.2}] $track_in [expr {$in_col + 0.95}] [expr {$track_in + 0.3}]
track $track_in [expr {$in_col + 0.64}] [expr {$rst_col + 0.51}]
mcon [expr {$in_col + 0.785}] [expr {$track_in + 0.15}]
mcon [expr {$rst_col + 0.365}] [expr {$track_in + 0.15}]
via1 [expr {$in_x + 0.7}] [expr {$track_in + 0.15}]

# set and set_tail: set inverter drains to the two ends of RSET
set x [expr {$set_col + 0.47}]
rect metal1 $x [expr {$lv_p_top - 0.3}] [expr {$x + 0.23}] [expr {$track_set + 0.3}]
rect metal1 $x $track_set_tail [expr {$x + 0.23}] [expr {$lv_n_bottom + 0.1}]
track $track_set $x 29.8
rect metal1 29.5 $track_set 29.8 4.2
track $track_set_tail $x 7.2
rect metal1 6.9 4.2 7.2 $track_set_tail

# reset and reset_tail: reset inverter drains to the two ends of RRST
set x [expr {$rst_col + 0.47}]
rect metal1 $x [expr {$lv_p_top - 0.3}] [expr {$x + 0.23}] [expr {$track_reset + 0.3}]
rect metal1 $x $track_reset_tail [expr {$x + 0.23}] [expr {$lv_n_bottom + 0.1}]
track $track_reset $x 31.5
rect metal1 31.2 $track_reset 31.5 6.2
track $track_reset_tail $x 8.7
rect metal1 8.4 $track_reset_tail 8.7 6.1

# 5 V sources to the rails
set hv_n_bottom_out [expr {$hv_n_top - 5.0}]
foreach x {1.43 3.01 4.59 7.32 9.02 13.2 14.67 18.83 20.53 22.11 23.69} {
    rect metal1 $x [expr {$hv_p_bottom + 0.3}] [expr {$x + 0.23}] 23.9
}
foreach {x y} [list 2.22 $hv_n_bottom_out 3.80 $hv_n_bottom_out 5.63 $hv_n_bottom_out \
        7.21 $hv_n_bottom_out 9.02 13.3 10.33 11.3 13.49 11.3 14.38 11.3 17.54 11.3 \
        18.83 13.3 21.32 $hv_n_bottom_out 22.90 $hv_n_bottom_out] {
    rect metal1 $x 8.5 [expr {$x + 0.23}] [expr {$y + 0.1}]
}

# Output drains, strapped on met1 between the rows and via up to the pin strips
set strap 14.9
rect metal1 2.22 $strap 4.03 [expr {$strap + 0.3}]
foreach x {2.22 3.80} { rect metal1 $x $strap [expr {$x + 0.23}] [expr {$hv_p_bottom + 0.1}] }
rect metal1 3.01 [expr {$hv_n_top - 0.1}] 3.24 [expr {$strap + 0.3}]
via1 [expr {$out_x + 0.65}] [expr {$strap + 0.15}]

rect metal1 5.53 $strap 6.65 [expr {$strap + 0.3}]
rect metal1 5.53 $strap 5.76 [expr {$hv_p_bottom + 0.1}]
rect metal1 6.42 [expr {$hv_n_top - 0.1}] 6.65 [expr {$strap + 0.3}]
via1 [expr {$out_slow_x + 0.45}] [expr {$strap + 0.15}]

rect metal1 21.32 $strap 23.13 [expr {$strap + 0.3}]
foreach x {21.32 22.90} { rect metal1 $x $strap [expr {$x + 0.23}] [expr {$hv_p_bottom + 0.1}] }
rect metal1 22.11 [expr {$hv_n_top - 0.1}] 22.34 [expr {$strap + 0.3}]
via1 [expr {$out_b_x + 0.3}] [expr {$strap + 0.15}]

# 5 V gate straps on li, PMOS pads and NMOS pads joined by a vertical
set p_pad [expr {$hv_p_bottom - 0.405}]
set n_pad [expr {$hv_n_top + 0.19}]
proc gate {p1 p2 n1 n2 xv1 xv2} {
    global p_pad n_pad
    rect locali $p1 $p_pad $p2 [expr {$p_pad + 0.17}]
    rect locali $n1 $n_pad $n2 [expr {$n_pad + 0.17}]
    rect locali $xv1 $n_pad $xv2 [expr {$p_pad + 0.17}]
}
gate 1.87 4.74 2.48 4.74 4.4 4.74
gate 5.79 7.29 5.89 7.18 6.8 7.18
gate 8.49 8.99 8.49 8.99 8.66 8.99
gate 19.09 19.59 19.09 19.59 19.09 19.42
gate 20.97 23.84 20.8 22.87 20.8 21.14

# drive_b and drive: drive inverter drains to the output gates
set drive_y 15.45
rect metal1 8.23 [expr {$hv_n_top - 0.1}] 8.46 [expr {$hv_p_bottom + 0.1}]
rect locali 4.4 $drive_y 8.49 [expr {$drive_y + 0.3}]
mcon 8.345 [expr {$drive_y + 0.15}]
rect metal1 19.62 [expr {$hv_n_top - 0.1}] 19.85 [expr {$hv_p_bottom + 0.1}]
rect locali 19.59 $drive_y 21.14 [expr {$drive_y + 0.3}]
mcon 19.735 [expr {$drive_y + 0.15}]

# latch and latch_b: stack drains up to the load drains, then across on
# li (to the drive gates and the opposite load) and met1 (over MPR's gate)
set latch_y 16.05
set cross_y 16.65
foreach x {11.91 15.96} {
    rect metal1 $x [expr {$hv_n_top - 0.1}] [expr {$x + 0.23}] [expr {$hv_p_bottom + 0.1}]
    mcon [expr {$x + 0.115}] [expr {$latch_y + 0.15}]
}
rect locali 8.66 $latch_y 12.2 [expr {$latch_y + 0.3}]
rect locali 12.6 $latch_y 19.42 [expr {$latch_y + 0.3}]
rect locali 12.6 $latch_y 13.17 [expr {$p_pad + 0.17}]
rect locali 15.2 $cross_y 15.6 [expr {$p_pad + 0.17}]
rect metal1 11.91 $cross_y 15.6 [expr {$cross_y + 0.3}]
mcon 15.4 [expr {$cross_y + 0.15}]

# Stack internals: mid nodes strapped under the stack, vdd18 on the inner
# gates at the top, set or reset on the outer gates through an li loop below.
# set and reset drop on met2 to their 1.8 V tracks beside the stacks.
set stack_bottom [expr {$hv_n_top - 3.0}]
set loop_y [expr {$stack_bottom - 0.85}]
foreach {x0 side track} [list $stack_r left $track_reset $stack_l right $track_set] {
    # mid
    set y [expr {$stack_bottom - 0.44}]
    rect metal1 [expr {$x0 + 0.82}] $y [expr {$x0 + 2.63}] [expr {$y + 0.3}]
    rect metal1 [expr {$x0 + 0.82}] $y [expr {$x0 + 1.05}] [expr {$stack_bottom + 0.1}]
    rect metal1 [expr {$x0 + 2.40}] $y [expr {$x0 + 2.63}] [expr {$stack_bottom + 0.1}]

    # vdd18, on met2 straight up from the vdd18 rail
    rect locali [expr {$x0 + 1.08}] $n_pad [expr {$x0 + 2.37}] [expr {$n_pad + 0.17}]
    rect locali [expr {$x0 + 1.08}] $n_pad [expr {$x0 + 1.45}] [expr {$n_pad + 0.36}]
    rect metal1 [expr {$x0 + 1.08}] [expr {$n_pad + 0.01}] [expr {$x0 + 1.47}] [expr {$n_pad + 0.63}]
    mcon [expr {$x0 + 1.265}] [expr {$n_pad + 0.195}]
    via1 [expr {$x0 + 1.275}] [expr {$n_pad + 0.45}]
    rect metal2 [expr {$x0 + 1.08}] 0.1 [expr {$x0 + 1.47}] [expr {$n_pad + 0.61}]
    via1 [expr {$x0 + 1.275}] 0.4

    # set or reset
    rect locali [expr {$x0 + 0.29}] $loop_y [expr {$x0 + 0.79}] [expr {$stack_bottom - 0.19}]
    rect locali [expr {$x0 + 2.66}] $loop_y [expr {$x0 + 3.16}] [expr {$stack_bottom - 0.19}]
    if {$side eq "left"} {
        set xl [expr {$x0 - 0.8}]
        rect locali $xl $loop_y [expr {$x0 + 3.16}] [expr {$loop_y + 0.32}]
    } else {
        set xl [expr {$x0 + 3.65}]
        rect locali [expr {$x0 + 0.29}] $loop_y [expr {$x0 + 4.3}] [expr {$loop_y + 0.32}]
    }
    set xc [expr {$xl + 0.36}]
    rect metal1 $xl [expr {$loop_y - 0.05}] [expr {$xl + 0.65}] [expr {$loop_y + 0.37}]
    mcon [expr {$xl + 0.14}] [expr {$loop_y + 0.16}]
    via1 $xc [expr {$loop_y + 0.16}]
    rect metal2 [expr {$xc - 0.16}] [expr {$track - 0.01}] [expr {$xc + 0.16}] [expr {$loop_y + 0.32}]
    via1 $xc [expr {$track + 0.15}]
}

# latch and latch_b out on met3 to two columns over the free corner, where the core places
# the keeper (latch_b on the left column at keep_x - 3, latch on the right at keep_x + 3)
set keep_x 29.6
set column_bottom 12.4
pad 12.025 17.0
rect metal3 11.725 16.7 [expr {$keep_x + 3.3}] 17.3
rect metal3 [expr {$keep_x + 2.7}] $column_bottom [expr {$keep_x + 3.3}] 17.3
pad 16.075 15.8
rect metal3 15.775 15.5 [expr {$keep_x - 2.7}] 16.1
rect metal3 [expr {$keep_x - 3.3}] $column_bottom [expr {$keep_x - 2.7}] 16.1

# Pin strips, full height
foreach x [list $in_x $out_x $out_slow_x $out_b_x] {
    rect metal2 $x 0 [expr {$x + $pin_w}] $height
}

# Flatten the generated devices into the final cell
select top cell
flatten $cell
load $cell

# Ports, in the order of the schematic
set index 1
foreach {name x} [list in $in_x out $out_x out_b $out_b_x out_slow $out_slow_x] {
    pin $name $index metal2 $x 0 [expr {$x + $pin_w}] $height
    port class [expr {$name eq "in" ? "input" : "output"}]
    port use signal
    incr index
}
foreach {name x} [list latch [expr {$keep_x + 2.7}] latch_b [expr {$keep_x - 3.3}]] {
    pin $name $index metal3 $x $column_bottom [expr {$x + 0.6}] [expr {$column_bottom + 0.6}]
    port class bidirectional
    port use signal
    incr index
}
foreach {name rail} [list vdd18 $vdd18_rail vdd5 $vdd5_rail vss $vss_rail] {
    pin $name $index metal1 0 [lindex $rail 0] 0.5 [lindex $rail 1]
    port class bidirectional
    port use [expr {$name eq "vss" ? "ground" : "power"}]
    incr index
}

# Write before the DRC run. With the DRC run first, the GDS comes out without
# the URPM implant of the resistors and they extract as generic poly.
# A path given to save also renames the cell, so save from the output folder.
file mkdir build/layout
cd build/layout
save $cell
gds write $cell
cd ../..

# Check
select top cell
drc style drc(full)
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "  $why ([llength $boxes])"
}
quit -noprompt
