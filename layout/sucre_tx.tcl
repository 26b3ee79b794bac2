# sucre_tx layout, origin at the lower-left corner of the substrate ring, outer side up

# Device sizes: total width, length, fingers (finger width is W/nf)
array set size {
    MT   {100 0.5 10}
    MWT  {5   0.5 1}
    MWG  {10  0.5 1}
    MC   {100 0.9 10}
    MBP  {2   0.5 1}
    MBN  {200 0.5 20}
    MCP1 {2 0.5 1}  MCP2 {2 0.5 1}  MCN1 {2 0.5 1}  MCN2 {2 0.5 1}
    MDP1 {4 0.5 1}  MDP2 {2 0.5 1}  MDN1 {2 0.5 1}  MDN2 {2 0.5 1}
    MGP  {1 1 1}  MGN  {1 1 1}  MGN2 {8 0.5 1}
    MFP  {4 0.5 1}  MFN  {4 0.5 1}  MFP2 {2 0.5 1}  MFN2 {2 0.5 1}
    MSP  {2 0.5 1}  MSN  {2 0.5 1}  MBS  {1 0.5 1}
    MWD  {2 0.5 1}
}
set cap_main 15.5  ;# CB1 to CB4, square
set cap_boot {28.0 16.0}  ;# CBB, width and height

set cell_w 73.5
set cell_h 42.0

file mkdir build/layout
drc off
units internal
snap internal
load sucre_tx_draw -silent

source layout/procs.tcl

proc finger {name} {
    lassign $::size($name) w l nf
    return [list [expr {double($w) / $nf}] $l $nf]
}
proc mos {name type cx cy args} {
    lassign [finger $name] w l nf
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf {*}$args]
    getcell $g child 0 0 parent [u $cx] [u $cy]
    identify [string tolower $name]
}
# MIM placed by the lower-left corner of its capm. The generator puts the bottom-plate
# contact strip on the right, 0.73 um off centre; mirror puts it on the left.
proc mim {name side x y {mirror 0}} {
    lassign [concat $side $side] side height
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $height]
    set off [expr {$mirror ? -0.73 : 0.73}]
    set cx [expr {$x + $side/2.0 + $off}]
    set cy [expr {$y + $height/2.0}]
    getcell $g [expr {$mirror ? "h" : "0"}] child 0 0 parent [u $cx] [u $cy]
    identify [string tolower $name]
}
# x of source/drain column j of a device centred at cx
proc col {name cx j} {
    lassign [finger $name] w l nf
    return [expr {$cx + ($j - $nf / 2.0) * ($l + 0.29)}]
}
# x of gate i
proc gate {name cx i} {
    lassign [finger $name] w l nf
    return [expr {$cx + ($i - ($nf - 1) / 2.0) * ($l + 0.29)}]
}
proc vstrip {x y1 y2} {rect metal1 [expr {$x-0.115}] $y1 [expr {$x+0.115}] $y2}
proc track {layer y x1 x2 {h 0.3}} {rect $layer $x1 $y $x2 [expr {$y+$h}]}

# Tie a source strip at x to the guard ring li at xr (li centre), around height y
proc tie {x xr y} {
    set a [expr {min($x, $xr)}]
    set b [expr {max($x, $xr)}]
    rect metal1 [expr {$a-0.145}] [expr {$y-0.175}] [expr {$b+0.145}] [expr {$y+0.175}]
    rect viali [expr {$xr-0.085}] [expr {$y-0.085}] [expr {$xr+0.085}] [expr {$y+0.085}]
}

# Tap ring of width 0.41 with contacts and li, optional met1 on listed sides
proc tapring {diff cont x1 y1 x2 y2 {m1sides {}}} {
    set w 0.41
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+$w}] \
                           $x1 [expr {$y2-$w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1+$w}] $y2 \
                           [expr {$x2-$w}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
    }
    set i1 [expr {$x1+0.12}]; set i2 [expr {$x2-0.12}]
    set j1 [expr {$y1+0.12}]; set j2 [expr {$y2-0.12}]
    foreach {a b c d} [list $i1 $j1 $i2 [expr {$j1+0.17}] \
                           $i1 [expr {$j2-0.17}] $i2 $j2 \
                           $i1 $j1 [expr {$i1+0.17}] $j2 \
                           [expr {$i2-0.17}] $j1 $i2 $j2] {
        rect locali $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1+0.6}] $j1 [expr {$x2-0.6}] [expr {$j1+0.17}] \
                           [expr {$x1+0.6}] [expr {$j2-0.17}] [expr {$x2-0.6}] $j2 \
                           $i1 [expr {$y1+0.6}] [expr {$i1+0.17}] [expr {$y2-0.6}] \
                           [expr {$i2-0.17}] [expr {$y1+0.6}] $i2 [expr {$y2-0.6}]] {
        rect $cont $a $b $c $d
    }
    foreach side $m1sides {
        switch $side {
            b {set r [list [expr {$x1+0.6}] $j1 [expr {$x2-0.6}] [expr {$j1+0.17}]]}
            t {set r [list [expr {$x1+0.6}] [expr {$j2-0.17}] [expr {$x2-0.6}] $j2]}
            l {set r [list $i1 [expr {$y1+0.6}] [expr {$i1+0.17}] [expr {$y2-0.6}]]}
            r {set r [list [expr {$i2-0.17}] [expr {$y1+0.6}] $i2 [expr {$y2-0.6}]]}
        }
        lassign $r a b c d
        rect viali $a $b $c $d
        rect metal1 [expr {$a-0.06}] [expr {$b-0.06}] [expr {$c+0.06}] [expr {$d+0.06}]
    }
}

# Floorplan
set yA 32.0           ;# centre line of the large devices
set xMT 13.3
set xMWT 20.1
set xMWG [expr {$xMWT + 0.79}]   ;# left strip of MWG under the right strip of MWT
set yMWG 16.0
set xMC 33.0
set xMBN 50.4
set xL0 37.0          ;# first column of the gate logic
set pitch 3.0
set yNd 11.3          ;# top of the NMOS logic diffusion
set yPd 16.05         ;# bottom of the PMOS logic diffusion

# Isolated well: MT and MWT
mos MT nfet_g5v0d10v5 $xMT $yA
mos MWT nfet_g5v0d10v5 $xMWT $yA botc 0
set dx1 6.0; set dx2 23.7
set dy1 [expr {$yA-8.61}]; set dy2 [expr {$yA+8.61}]
rect dnwell $dx1 $dy1 $dx2 $dy2
rect nwell [expr {$dx1-0.5}] [expr {$dy1-0.5}] [expr {$dx2+0.5}] [expr {$dy2+0.5}]
rect pwell [expr {$dx1+1.5}] [expr {$dy1+1.5}] [expr {$dx2-1.5}] [expr {$dy2-1.5}]
tapring mvnsubdiff mvnsubdiffcont [expr {$dx1+0.295}] [expr {$dy1+0.295}] \
    [expr {$dx2-0.295}] [expr {$dy2-0.295}]
set xNr [expr {$dx2-0.295-0.205}]
rect viali [expr {$xNr-0.085}] [expr {$dy1+1.0}] [expr {$xNr+0.085}] [expr {$yA+4.0}]
rect metal1 [expr {$xNr-0.145}] [expr {$dy1+0.94}] [expr {$xNr+0.145}] [expr {$yA+4.06}]

# Charger and boot_b pull-down
mos MC nfet_05v0_nvt $xMC $yA guard 0
tapring mvpsubdiff mvpsubdiffcont [expr {$xMC-8.0}] [expr {$yA-7.0}] \
    [expr {$xMC+8.0}] [expr {$yA+7.0}] {t}
mos MBN nfet_g5v0d10v5 $xMBN $yA

# Gate logic: one column per gate net, PMOS contacted at the bottom, NMOS at the top,
# so the gate bars meet in the channel between the rows
set logic {
    0 MCP2 MCN2
    1 MCP1 MCN1
    2 MDP1 MDN1
    3 MDP2 MDN2
    4 MGP  MGN
    5 {}   MGN2
    6 MFP  MFN
    7 MFP2 MFN2
    8 MBP  {}
    9 MSP  MSN
    10 {}  MBS
}
foreach {k p n} $logic {
    set x [expr {$xL0 + $k*$pitch}]
    set c($k) $x
    if {$p ne ""} {
        lassign [finger $p] w
        mos $p pfet_g5v0d10v5 $x [expr {$yPd + $w/2.0 - 0.18}] topc 0
    }
    if {$n ne ""} {
        lassign [finger $n] w
        mos $n nfet_g5v0d10v5 $x [expr {$yNd - $w/2.0 + 0.155}] botc 0
    }
}
mos MWG nfet_g5v0d10v5 $xMWG $yMWG topc 0

# Bootstrap capacitors. The left column is mirrored to keep the met4 bottom-plate strips
# out of the gap that the G straps cross.
mim CB1 $cap_main 5.8 3.5 1
mim CB2 $cap_main 22.5 3.5
mim CB3 $cap_main 5.8 20.2 1
mim CB4 $cap_main 22.5 20.2
mim CBB $cap_boot 41.0 4.0


# MT: tx on odd columns, pmut on even columns, gates joined at the top
lassign [finger MT] w l nf
for {set j 0} {$j <= $nf} {incr j} {
    set x [col MT $xMT $j]
    if {$j % 2} {
        via1_column $x [expr {$yA+0.8}] [expr {$yA+4.4}]
    } else {
        via1_column $x [expr {$yA-4.4}] [expr {$yA-0.8}]
    }
}
rect metal2 [expr {[col MT $xMT 0]-0.2}] [expr {$yA+0.6}] [expr {[col MT $xMT $nf]+0.2}] [expr {$yA+4.6}]
rect metal2 [expr {$xMT-2.0}] [expr {$yA+0.6}] [expr {$xMT+2.0}] $cell_h
rect metal2 1.0 [expr {$yA-4.6}] [expr {$xMWT-0.2}] [expr {$yA-0.6}]
rect metal2 1.0 0 5.0 $cell_h

# G: MT gates, MWT gate, MC drains, bootstrap capacitor top plates
rect metal1 [expr {[gate MT $xMT 0]-0.23}] [expr {$yA+5.16}] 24.4 [expr {$yA+5.5}]
rect metal1 [expr {$xMWT-0.23}] [expr {$yA+2.505}] [expr {$xMWT+0.23}] [expr {$yA+5.5}]
via1_wide 24.1 [expr {$yA+5.33}]
rect metal2 23.8 [expr {$yA+0.6}] 24.4 [expr {$yA+5.6}]
rect metal2 23.8 [expr {$yA+0.6}] 40.5 [expr {$yA+4.6}]

# MWT: source on pmut, drain tied to its PW taps and taken down to MWG
via1_column [expr {$xMWT-0.395}] [expr {$yA-2.4}] [expr {$yA-0.8}]
tie [expr {$xMWT+0.395}] [expr {$xMWT+1.065}] [expr {$yA+1.0}]
vstrip [expr {$xMWT+0.395}] [expr {$yMWG+5.0}] [expr {$yA-2.5}]

# MC: G on odd columns, boot_b on even columns, gate on vdd5
lassign [finger MC] w l nf
for {set j 0} {$j <= $nf} {incr j} {
    set x [col MC $xMC $j]
    if {$j % 2} {
        via1_column $x [expr {$yA+0.8}] [expr {$yA+4.4}]
    } else {
        via1_column $x [expr {$yA-4.4}] [expr {$yA-0.8}]
    }
}
rect metal1 [expr {$xNr-0.145}] [expr {$yA-5.5}] [expr {[gate MC $xMC 9]+0.43}] [expr {$yA-5.16}]
rect metal1 32.0 [expr {$yA+6.6}] 34.0 $cell_h

# MBN: boot_b on odd columns, vss on even columns
lassign [finger MBN] w l nf
for {set j 0} {$j <= $nf} {incr j} {
    set x [col MBN $xMBN $j]
    if {$j % 2} {
        via1_column $x [expr {$yA-4.4}] [expr {$yA-0.8}]
    } else {
        via1_column $x [expr {$yA+0.8}] [expr {$yA+4.4}]
    }
}
rect metal2 [expr {[col MC $xMC 0]-0.2}] [expr {$yA-4.6}] [expr {[col MBN $xMBN $nf]+0.2}] [expr {$yA-0.6}]
rect metal2 [expr {[col MBN $xMBN 0]-0.2}] [expr {$yA+0.6}] [expr {[col MBN $xMBN $nf]+0.2}] [expr {$yA+4.6}]
rect metal2 49.0 [expr {$yA+0.6}] 52.0 [expr {$yA+6.9}]
rect viali 49.2 [expr {$yA+5.88}] 51.8 [expr {$yA+6.05}]
rect metal1 49.0 [expr {$yA+5.8}] 52.0 $cell_h
via1_wide 49.5 [expr {$yA+6.6}]
via1_wide 51.5 [expr {$yA+6.6}]
rect metal1 [expr {[gate MBN $xMBN 0]-0.23}] [expr {$yA-5.5}] [expr {[gate MBN $xMBN 19]+1.2}] [expr {$yA-5.16}]
rect metal2 54.2 25.3 54.8 [expr {$yA-0.6}]

# Logic tracks: middle channel for gates, top and bottom channels for drains.
# mbp_g is held only by 2 um devices, so its tracks sit at the edge of each channel, beside
# vdd5, chg or an empty slot, away from the nets that switch while it holds. mbn_g_b runs beside
# vdd5 or an empty slot: every other net of the drive moves just after it, and mbn_g, held only
# by the weak MGP while boot_b is low, went 0.2 V below ground beside it. MGN2's gate bar goes
# straight up to boot_b's top track.
set mid  {mbp_g 12.0 chg 12.45 dis 12.9 mbn_off 13.35 mbn_g_b 14.25 mbn_g 15.15 mbs_g 15.6}
set top  {mbp_g 21.7 vdd5 22.3 mbn_g_b 22.9 mbn_off 24.1 mbn_g 24.7 boot_b 25.3 mbs_g 25.9}
set bot  {mbp_g 3.7 mbn_g_b 4.9 mbn_off 6.1 mbn_g 6.7 boot_b 7.3 mbs_g 7.9}
set vert {mbn_g_b 69.1 mbn_off 70.2 mbn_g 70.75 boot_b 71.3 mbs_g 71.85 mbp_g 72.75 chg 31.15 dis 35.15}
set gates {0 mbn_off 1 chg 2 dis 3 mbp_g 4 mbn_g_b 5 boot_b 6 mbn_g 7 mbs_g 8 mbp_g 9 mbn_g_b 10 mbs_g}
# Left and right strip nets of each column. Supply strips also tie to their ring.
set pstrips {
    0 {vdd5 mbp_g} 1 {mbp_g vdd5} 2 {vdd5 mbn_g_b} 3 {mbn_g_b vdd5}
    4 {vdd5 mbn_g} 6 {mbn_off mbn_off_up} 7 {mbn_off_up vdd5}
    8 {vdd5 boot_b} 9 {vdd5 mbs_g}
}
set nstrips {
    0 {vss chg_n} 1 {chg_n mbp_g} 2 {mbn_g_b dis_n} 3 {dis_n vss}
    4 {vss mbn_g} 5 {mbn_g vss} 6 {vss mbn_off} 7 {mbn_off vss}
    9 {vss mbs_g} 10 {vss boot_b}
}

proc strip_dx {name} {
    lassign [finger $name] w l
    return [expr {($l + 0.29)/2.0}]
}

# Gate bars and their via to the middle tracks
foreach {k net} $gates {
    if {![dict exists $mid $net]} {
        set ytr [dict get $top $net]
        rect metal1 [expr {$c($k)-0.23}] [expr {$yNd + 0.16}] [expr {$c($k)+0.23}] [expr {$ytr+0.3}]
        via1_wide $c($k) [expr {$ytr+0.15}]
        continue
    }
    set ytr [dict get $mid $net]
    set ybot [expr {[lindex $logic [expr {$k*3 + 2}]] eq "" ? $ytr - 0.1 : $yNd + 0.16}]
    rect metal1 [expr {$c($k)-0.23}] $ybot [expr {$c($k)+0.23}] [expr {$yPd-0.205}]
    via1_wide $c($k) [expr {$ytr+0.15}]
}
foreach {net y} $mid {
    set xs {}
    foreach {k n} $gates {if {$n eq $net} {lappend xs $c($k)}}
    lappend xs [dict get $vert $net]
    track metal2 $y [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}]
    via1_wide [dict get $vert $net] [expr {$y+0.15}]
}

# PMOS strips up to the top tracks, NMOS strips down to the bottom tracks
set jump {}
foreach {row strips} [list p $pstrips n $nstrips] {
    foreach {k nets} $strips {
        set p [lindex $logic [expr {$k*3 + 1}]]
        set n [lindex $logic [expr {$k*3 + 2}]]
        set name [expr {$row eq "p" ? $p : $n}]
        lassign [finger $name] w l
        set dx [expr {($l + 0.29)/2.0}]
        set ring [expr {$dx + 0.67}]
        foreach side {-1 1} net $nets {
            set x [expr {$c($k) + $side*$dx}]
            if {$row eq "p"} {
                set y0 [expr {$yPd + $w}]
                set ymid [expr {$yPd + $w/2.0}]
            } else {
                set y0 [expr {$yNd - $w}]
                set ymid [expr {$yNd - $w/2.0}]
            }
            if {$net in {vdd5 vss}} {
                tie $x [expr {$c($k) + $side*$ring}] $ymid
            }
            if {$row eq "p" && [dict exists $top $net]} {
                set yt [dict get $top $net]
                vstrip $x $y0 [expr {$yt+0.3}]
                via1_wide $x [expr {$yt+0.15}]
            } elseif {$row eq "n" && $net eq "vss"} {
                vstrip $x 2.8 $y0
                via1_wide $x 3.05
            } elseif {$row eq "n" && [dict exists $bot $net]} {
                set yt [dict get $bot $net]
                vstrip $x $yt $y0
                via1_wide $x [expr {$yt+0.15}]
            } else {
                dict lappend jump $row$net $x $y0
            }
        }
    }
}
# chg_n, dis_n, and the shared drains of MCP1/MCP2 and MDP1/MDP2
foreach {key pts} $jump {
    lassign $pts xa ya xb yb
    set y [expr {[string index $key 0] eq "p" ? max($ya,$yb) + 0.25 : min($ya,$yb) - 0.6}]
    vstrip $xa [expr {min($ya,$y)}] [expr {max($ya,$y+0.3)}]
    vstrip $xb [expr {min($yb,$y)}] [expr {max($yb,$y+0.3)}]
    rect metal1 [expr {$xa-0.115}] $y [expr {$xb+0.115}] [expr {$y+0.3}]
}
foreach {net y} $top {
    set xs {}
    foreach {k nets} $pstrips {
        foreach side {-1 1} n $nets {
            if {$n eq $net} {lappend xs [expr {$c($k) + $side*[strip_dx [lindex $logic [expr {$k*3 + 1}]]]}]}
        }
    }
    if {[dict exists $vert $net]} {lappend xs [dict get $vert $net]}
    track metal2 $y [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}]
}
foreach {net y} $bot {
    set xs {}
    foreach {k nets} $nstrips {
        set dx [strip_dx [lindex $logic [expr {$k*3 + 2}]]]
        foreach side {-1 1} n $nets {
            if {$n eq $net} {lappend xs [expr {$c($k) + $side*$dx}]}
        }
    }
    lappend xs [dict get $vert $net]
    track metal2 $y [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}]
}
track metal2 2.8 [expr {$c(0)-0.395-0.3}] [expr {$cell_w-0.01}] 0.5
via1_wide [expr {$cell_w-0.2}] 3.05

# Channel to channel links at the right end, chg and dis down to their pins
foreach {net x} $vert {
    if {$net in {chg dis}} {
        rect metal1 [expr {$x-0.15}] 0.9 [expr {$x+0.15}] [expr {[dict get $mid $net]+0.3}]
        via1_wide $x 1.2
        continue
    }
    set y1 [dict get $bot $net]
    set y2 [expr {$net eq "mbn_g" ? $yA-5.16 : [dict get $top $net]+0.3}]
    rect metal1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
    via1_wide $x [expr {$y1+0.15}]
    via1_wide $x [expr {[dict get $top $net]+0.15}]
}
# MBN's gate strip runs on over the new columns to the mbn_g link
rect metal1 [expr {[gate MBN $xMBN 19]}] [expr {$yA-5.5}] [expr {[dict get $vert mbn_g]+0.15}] [expr {$yA-5.16}]

# vdd5: MC gate, deep n-well ring, logic top track, pin
rect metal1 29.0 [dict get $top vdd5] 29.4 [expr {$yA-5.16}]
via1_wide 29.2 [expr {[dict get $top vdd5]+0.15}]
rect metal2 27.0 0 29.0 [expr {[dict get $top vdd5]+0.3}]
track metal2 [dict get $top vdd5] 27.0 $c(0)

# MWG: drain PW from above, gate well_rx down to its pin, source on vss
rect metal1 [expr {$xMWG-0.23}] 0.9 [expr {$xMWG+0.23}] [expr {$yMWG-5.005}]
via1_wide $xMWG 1.2
tie [expr {$xMWG+0.395}] [expr {$xMWG+1.065}] $yMWG
rect viali [expr {$xMWG+0.98}] [expr {$yMWG-5.4}] [expr {$xMWG+1.15}] [expr {$yMWG+5.4}]
rect metal1 [expr {$xMWG+0.92}] 0.2 [expr {$xMWG+1.21}] [expr {$yMWG+5.46}]

# MWD beside MWG: vss on its left strip, PW on its right, gate mbn_g from the middle track
set xMWD 24.2
set yMWD 18.0
set xTap 30.0
mos MWD nfet_g5v0d10v5 $xMWD $yMWD topc 0
tie [expr {$xMWD-0.395}] [expr {$xMWD-1.065}] $yMWD
rect metal1 [expr {$xMWG+0.92}] [expr {$yMWD-0.175}] [expr {$xMWD-0.25}] [expr {$yMWD+0.175}]
via1_wide [expr {$xMWG-0.395}] [expr {$yMWD+0.6}]
via1_wide [expr {$xMWD+0.395}] [expr {$yMWD+0.6}]
rect metal2 [expr {$xMWG-0.555}] [expr {$yMWD+0.47}] [expr {$xMWD+0.555}] [expr {$yMWD+0.73}]
set ymbn [dict get $mid mbn_g]
rect metal1 [expr {$xMWD-0.23}] [expr {$ymbn-0.01}] [expr {$xMWD+0.23}] [expr {$yMWD-1.16}]
rect metal1 [expr {$xMWD-0.23}] [expr {$ymbn-0.01}] [expr {$xTap+0.16}] [expr {$ymbn+0.31}]
via1_wide $xTap [expr {$ymbn+0.15}]
track metal2 $ymbn [expr {$xTap-0.3}] $c(6)

# Capacitor plates: one met3 bottom plate on pmut, met4 tops joined to G
rect metal3 1.0 3.3 39.66 35.9
rect via2 1.5 3.8 4.5 35.0
rect metal4 12.0 18.5 14.0 20.7
rect metal4 29.0 18.5 31.0 20.7
rect metal4 20.9 10.0 22.9 12.0
rect metal4 20.9 27.0 22.9 29.0
rect metal4 36.5 35.0 37.5 37.3
rect metal4 36.5 36.6 40.5 37.3
rect metal2 39.4 [expr {$yA+4.0}] 40.5 37.3
rect metal3 39.4 36.3 40.5 37.3
via2 39.65 36.7
via3 40.15 36.95

# CBB: vss plate onto the bottom vss track, boot_b top plate onto its track
rect metal3 40.8 2.7 58.66 4.0
rect via2 42.0 2.91 56.0 3.19
rect metal4 47.0 19.0 48.0 25.9
track metal2 25.3 47.0 [expr {$c(8)+0.7}]
rect metal3 46.9 24.9 48.1 25.9
via2 47.2 25.45
via3 47.7 25.5

# Substrate ring
tapring mvpsubdiff mvpsubdiffcont 0 0 $cell_w $cell_h {b t l r}
rect metal1 0 0 $cell_w 0.41
rect metal1 0 [expr {$cell_h-0.41}] $cell_w $cell_h
rect metal1 0 0 0.41 $cell_h
rect metal1 [expr {$cell_w-0.41}] 0 $cell_w $cell_h

# Flatten into the final cell
flatten sucre_tx
load sucre_tx
cellname delete sucre_tx_draw

# Pins: tx and pmut at the outer edge, the rest towards the middle
set pins [list \
    tx      [list [expr {$xMT-2.0}] [expr {$cell_h-2.0}] [expr {$xMT+2.0}] $cell_h] \
    pmut    [list 1.0 [expr {$cell_h-2.0}] 5.0 $cell_h] \
    pmut    {1.0 0 5.0 2.0} \
    chg     {30.4 0 31.9 1.6} \
    dis     {34.4 0 35.9 1.6} \
    well_rx [list [expr {$xMWG-0.8}] 0 [expr {$xMWG+0.8}] 1.6] \
    vdd5    {27.0 0 29.0 2.0} \
    vss     {57.5 0 59.5 1.6} \
]
via1_wide 58.5 0.2
set order {tx pmut chg dis well_rx vdd5 vss}
foreach {name r} $pins {
    lassign $r x1 y1 x2 y2
    rect metal2 $x1 $y1 $x2 $y2
    pin $name [expr {[lsearch $order $name] + 1}] metal2 $x1 $y1 $x2 $y2
}

# Write from inside the output folder, since a save with a path renames the cell
cd build/layout
gds write sucre_tx
save sucre_tx
cd ../..
quit -noprompt
