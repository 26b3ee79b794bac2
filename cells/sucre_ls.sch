v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.8 V to 5 V level shifter} -300 -300 0 0 0.5 0.5 {}
T {RSET and RRST slow the fall of set and reset, so each pull-down lets go only after the latch has flipped.
An early release lets the low latch node float and get kicked below ground, which overstresses the opposite PMOS at ff_hot.} -300 -240 0 0 0.3 0.3 {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=in}
N -300 40 -240 40 {lab=in}
C {lab_pin.sym} -240 40 0 1 {name=l1 lab=in}
C {opin.sym} -300 100 0 0 {name=p2 lab=out}
N -300 100 -240 100 {lab=out}
C {lab_pin.sym} -240 100 0 1 {name=l2 lab=out}
C {opin.sym} -300 160 0 0 {name=p3 lab=out_b}
N -300 160 -240 160 {lab=out_b}
C {lab_pin.sym} -240 160 0 1 {name=l3 lab=out_b}
C {opin.sym} -300 220 0 0 {name=p4 lab=out_slow}
N -300 220 -240 220 {lab=out_slow}
C {lab_pin.sym} -240 220 0 1 {name=l4 lab=out_slow}
C {iopin.sym} -300 460 0 0 {name=p8 lab=latch}
N -300 460 -240 460 {lab=latch}
C {lab_pin.sym} -240 460 0 1 {name=l102 lab=latch}
C {iopin.sym} -300 520 0 0 {name=p9 lab=latch_b}
N -300 520 -240 520 {lab=latch_b}
C {lab_pin.sym} -240 520 0 1 {name=l103 lab=latch_b}
C {iopin.sym} -300 280 0 0 {name=p5 lab=vdd18}
N -300 280 -240 280 {lab=vdd18}
C {lab_pin.sym} -240 280 0 1 {name=l5 lab=vdd18}
C {iopin.sym} -300 340 0 0 {name=p6 lab=vdd5}
N -300 340 -240 340 {lab=vdd5}
C {lab_pin.sym} -240 340 0 1 {name=l6 lab=vdd5}
C {iopin.sym} -300 400 0 0 {name=p7 lab=vss}
N -300 400 -240 400 {lab=vss}
C {lab_pin.sym} -240 400 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MIP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -30 120 -60 {lab=vdd18}
C {lab_pin.sym} 120 -60 0 1 {name=l8 lab=vdd18}
N 120 30 120 60 {lab=in_b}
C {lab_pin.sym} 120 60 0 1 {name=l9 lab=in_b}
N 120 0 160 0 {lab=vdd18}
C {lab_pin.sym} 160 0 0 1 {name=l10 lab=vdd18}
N 80 0 40 0 {lab=in}
C {lab_pin.sym} 40 0 0 0 {name=l11 lab=in}
T {1u/0.15u: local in_b, light load} 10 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MIN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 190 120 160 {lab=in_b}
C {lab_pin.sym} 120 160 0 1 {name=l12 lab=in_b}
N 120 250 120 280 {lab=vss}
C {lab_pin.sym} 120 280 0 1 {name=l13 lab=vss}
N 120 220 160 220 {lab=vss}
C {lab_pin.sym} 160 220 0 1 {name=l14 lab=vss}
N 80 220 40 220 {lab=in}
C {lab_pin.sym} 40 220 0 0 {name=l15 lab=in}
T {0.5u/0.15u} 10 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=MSETP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 460 -30 460 -60 {lab=vdd18}
C {lab_pin.sym} 460 -60 0 1 {name=l16 lab=vdd18}
N 460 30 460 60 {lab=set}
C {lab_pin.sym} 460 60 0 1 {name=l17 lab=set}
N 460 0 500 0 {lab=vdd18}
C {lab_pin.sym} 500 0 0 1 {name=l18 lab=vdd18}
N 420 0 380 0 {lab=in_b}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=in_b}
T {0.42u/0.15u: fast set rise} 350 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 440 0 0 {name=MSETN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 460 410 460 380 {lab=set_tail}
C {lab_pin.sym} 460 380 0 1 {name=l20 lab=set_tail}
N 460 470 460 500 {lab=vss}
C {lab_pin.sym} 460 500 0 1 {name=l21 lab=vss}
N 460 440 500 440 {lab=vss}
C {lab_pin.sym} 500 440 0 1 {name=l22 lab=vss}
N 420 440 380 440 {lab=in_b}
C {lab_pin.sym} 380 440 0 0 {name=l23 lab=in_b}
T {0.42u/0.15u: minimum, little Miller} 350 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MRSTP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 800 -30 800 -60 {lab=vdd18}
C {lab_pin.sym} 800 -60 0 1 {name=l24 lab=vdd18}
N 800 30 800 60 {lab=reset}
C {lab_pin.sym} 800 60 0 1 {name=l25 lab=reset}
N 800 0 840 0 {lab=vdd18}
C {lab_pin.sym} 840 0 0 1 {name=l26 lab=vdd18}
N 760 0 720 0 {lab=in}
C {lab_pin.sym} 720 0 0 0 {name=l27 lab=in}
T {0.42u/0.15u: fast reset rise} 690 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=MRSTN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 800 410 800 380 {lab=reset_tail}
C {lab_pin.sym} 800 380 0 1 {name=l28 lab=reset_tail}
N 800 470 800 500 {lab=vss}
C {lab_pin.sym} 800 500 0 1 {name=l29 lab=vss}
N 800 440 840 440 {lab=vss}
C {lab_pin.sym} 840 440 0 1 {name=l30 lab=vss}
N 760 440 720 440 {lab=in}
C {lab_pin.sym} 720 440 0 0 {name=l31 lab=in}
T {0.42u/0.15u: minimum, little Miller} 690 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 0 0 0 {name=MPL
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1140 -30 1140 -60 {lab=vdd5}
C {lab_pin.sym} 1140 -60 0 1 {name=l32 lab=vdd5}
N 1140 30 1140 60 {lab=latch_b}
C {lab_pin.sym} 1140 60 0 1 {name=l33 lab=latch_b}
N 1140 0 1180 0 {lab=vdd5}
C {lab_pin.sym} 1180 0 0 1 {name=l34 lab=vdd5}
N 1100 0 1060 0 {lab=latch}
C {lab_pin.sym} 1060 0 0 0 {name=l35 lab=latch}
T {0.42u/1u: weak, 4x ratio margin at ss_cold} 1030 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 220 0 0 {name=MCL
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1140 190 1140 160 {lab=latch_b}
C {lab_pin.sym} 1140 160 0 1 {name=l36 lab=latch_b}
N 1140 250 1140 280 {lab=set_mid}
C {lab_pin.sym} 1140 280 0 1 {name=l37 lab=set_mid}
N 1140 220 1180 220 {lab=vss}
C {lab_pin.sym} 1180 220 0 1 {name=l38 lab=vss}
N 1100 220 1060 220 {lab=vdd18}
C {lab_pin.sym} 1060 220 0 0 {name=l39 lab=vdd18}
T {6u/0.5u: cascode, shields latch_b} 1030 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 440 0 0 {name=MNL
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1140 410 1140 380 {lab=set_mid}
C {lab_pin.sym} 1140 380 0 1 {name=l40 lab=set_mid}
N 1140 470 1140 500 {lab=vss}
C {lab_pin.sym} 1140 500 0 1 {name=l41 lab=vss}
N 1140 440 1180 440 {lab=vss}
C {lab_pin.sym} 1180 440 0 1 {name=l42 lab=vss}
N 1100 440 1060 440 {lab=set}
C {lab_pin.sym} 1060 440 0 0 {name=l43 lab=set}
T {6u/0.5u: wins at 1.62 V gate} 1030 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=MPR
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1480 -30 1480 -60 {lab=vdd5}
C {lab_pin.sym} 1480 -60 0 1 {name=l44 lab=vdd5}
N 1480 30 1480 60 {lab=latch}
C {lab_pin.sym} 1480 60 0 1 {name=l45 lab=latch}
N 1480 0 1520 0 {lab=vdd5}
C {lab_pin.sym} 1520 0 0 1 {name=l46 lab=vdd5}
N 1440 0 1400 0 {lab=latch_b}
C {lab_pin.sym} 1400 0 0 0 {name=l47 lab=latch_b}
T {0.42u/1u: weak, 4x ratio margin at ss_cold} 1370 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 220 0 0 {name=MCR
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1480 190 1480 160 {lab=latch}
C {lab_pin.sym} 1480 160 0 1 {name=l48 lab=latch}
N 1480 250 1480 280 {lab=reset_mid}
C {lab_pin.sym} 1480 280 0 1 {name=l49 lab=reset_mid}
N 1480 220 1520 220 {lab=vss}
C {lab_pin.sym} 1520 220 0 1 {name=l50 lab=vss}
N 1440 220 1400 220 {lab=vdd18}
C {lab_pin.sym} 1400 220 0 0 {name=l51 lab=vdd18}
T {6u/0.5u: cascode, shields latch} 1370 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 440 0 0 {name=MNR
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1480 410 1480 380 {lab=reset_mid}
C {lab_pin.sym} 1480 380 0 1 {name=l52 lab=reset_mid}
N 1480 470 1480 500 {lab=vss}
C {lab_pin.sym} 1480 500 0 1 {name=l53 lab=vss}
N 1480 440 1520 440 {lab=vss}
C {lab_pin.sym} 1520 440 0 1 {name=l54 lab=vss}
N 1440 440 1400 440 {lab=reset}
C {lab_pin.sym} 1400 440 0 0 {name=l55 lab=reset}
T {6u/0.5u: wins at 1.62 V gate} 1370 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MBPL
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1820 -30 1820 -60 {lab=vdd5}
C {lab_pin.sym} 1820 -60 0 1 {name=l56 lab=vdd5}
N 1820 30 1820 60 {lab=drive_b}
C {lab_pin.sym} 1820 60 0 1 {name=l57 lab=drive_b}
N 1820 0 1860 0 {lab=vdd5}
C {lab_pin.sym} 1860 0 0 1 {name=l58 lab=vdd5}
N 1780 0 1740 0 {lab=latch}
C {lab_pin.sym} 1740 0 0 0 {name=l59 lab=latch}
T {2u/0.5u: predriver} 1710 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 220 0 0 {name=MBNL
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1820 190 1820 160 {lab=drive_b}
C {lab_pin.sym} 1820 160 0 1 {name=l60 lab=drive_b}
N 1820 250 1820 280 {lab=vss}
C {lab_pin.sym} 1820 280 0 1 {name=l61 lab=vss}
N 1820 220 1860 220 {lab=vss}
C {lab_pin.sym} 1860 220 0 1 {name=l62 lab=vss}
N 1780 220 1740 220 {lab=latch}
C {lab_pin.sym} 1740 220 0 0 {name=l63 lab=latch}
T {1u/0.5u: predriver} 1710 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2140 0 0 0 {name=MBPR
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2160 -30 2160 -60 {lab=vdd5}
C {lab_pin.sym} 2160 -60 0 1 {name=l64 lab=vdd5}
N 2160 30 2160 60 {lab=drive}
C {lab_pin.sym} 2160 60 0 1 {name=l65 lab=drive}
N 2160 0 2200 0 {lab=vdd5}
C {lab_pin.sym} 2200 0 0 1 {name=l66 lab=vdd5}
N 2120 0 2080 0 {lab=latch_b}
C {lab_pin.sym} 2080 0 0 0 {name=l67 lab=latch_b}
T {2u/0.5u: predriver} 2050 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2140 220 0 0 {name=MBNR
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2160 190 2160 160 {lab=drive}
C {lab_pin.sym} 2160 160 0 1 {name=l68 lab=drive}
N 2160 250 2160 280 {lab=vss}
C {lab_pin.sym} 2160 280 0 1 {name=l69 lab=vss}
N 2160 220 2200 220 {lab=vss}
C {lab_pin.sym} 2200 220 0 1 {name=l70 lab=vss}
N 2120 220 2080 220 {lab=latch_b}
C {lab_pin.sym} 2080 220 0 0 {name=l71 lab=latch_b}
T {1u/0.5u: predriver} 2050 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 0 0 0 {name=MOP
W=24
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2500 -30 2500 -60 {lab=vdd5}
C {lab_pin.sym} 2500 -60 0 1 {name=l72 lab=vdd5}
N 2500 30 2500 60 {lab=out}
C {lab_pin.sym} 2500 60 0 1 {name=l73 lab=out}
N 2500 0 2540 0 {lab=vdd5}
C {lab_pin.sym} 2540 0 0 1 {name=l74 lab=vdd5}
N 2460 0 2420 0 {lab=drive_b}
C {lab_pin.sym} 2420 0 0 0 {name=l75 lab=drive_b}
T {24u/0.5u: 0.9 ns rise into 1 pF} 2390 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 220 0 0 {name=MON
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2500 190 2500 160 {lab=out}
C {lab_pin.sym} 2500 160 0 1 {name=l76 lab=out}
N 2500 250 2500 280 {lab=vss}
C {lab_pin.sym} 2500 280 0 1 {name=l77 lab=vss}
N 2500 220 2540 220 {lab=vss}
C {lab_pin.sym} 2540 220 0 1 {name=l78 lab=vss}
N 2460 220 2420 220 {lab=drive_b}
C {lab_pin.sym} 2420 220 0 0 {name=l79 lab=drive_b}
T {10u/0.5u: 0.9 ns fall into 1 pF} 2390 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 0 0 0 {name=MOBP
W=24
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2840 -30 2840 -60 {lab=vdd5}
C {lab_pin.sym} 2840 -60 0 1 {name=l80 lab=vdd5}
N 2840 30 2840 60 {lab=out_b}
C {lab_pin.sym} 2840 60 0 1 {name=l81 lab=out_b}
N 2840 0 2880 0 {lab=vdd5}
C {lab_pin.sym} 2880 0 0 1 {name=l82 lab=vdd5}
N 2800 0 2760 0 {lab=drive}
C {lab_pin.sym} 2760 0 0 0 {name=l83 lab=drive}
T {24u/0.5u: 0.9 ns rise into 1 pF} 2730 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 220 0 0 {name=MOBN
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2840 190 2840 160 {lab=out_b}
C {lab_pin.sym} 2840 160 0 1 {name=l84 lab=out_b}
N 2840 250 2840 280 {lab=vss}
C {lab_pin.sym} 2840 280 0 1 {name=l85 lab=vss}
N 2840 220 2880 220 {lab=vss}
C {lab_pin.sym} 2880 220 0 1 {name=l86 lab=vss}
N 2800 220 2760 220 {lab=drive}
C {lab_pin.sym} 2760 220 0 0 {name=l87 lab=drive}
T {10u/0.5u: 0.9 ns fall into 1 pF} 2730 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3160 0 0 0 {name=MSP
W=0.42
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3180 -30 3180 -60 {lab=vdd5}
C {lab_pin.sym} 3180 -60 0 1 {name=l88 lab=vdd5}
N 3180 30 3180 60 {lab=out_slow}
C {lab_pin.sym} 3180 60 0 1 {name=l89 lab=out_slow}
N 3180 0 3220 0 {lab=vdd5}
C {lab_pin.sym} 3220 0 0 1 {name=l90 lab=vdd5}
N 3140 0 3100 0 {lab=drive_b}
C {lab_pin.sym} 3100 0 0 0 {name=l91 lab=drive_b}
T {0.42u/1.5u: 50 ns rise into shunt gates} 3070 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3160 220 0 0 {name=MSN
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3180 190 3180 160 {lab=out_slow}
C {lab_pin.sym} 3180 160 0 1 {name=l92 lab=out_slow}
N 3180 250 3180 280 {lab=vss}
C {lab_pin.sym} 3180 280 0 1 {name=l93 lab=vss}
N 3180 220 3220 220 {lab=vss}
C {lab_pin.sym} 3220 220 0 1 {name=l94 lab=vss}
N 3140 220 3100 220 {lab=drive_b}
C {lab_pin.sym} 3100 220 0 0 {name=l95 lab=drive_b}
T {10u/0.5u: 0.6 ns fall into shunt gates} 3070 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 440 220 0 0 {name=RSET
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 440 190 440 160 {lab=set}
C {lab_pin.sym} 440 160 0 1 {name=l96 lab=set}
N 440 250 440 280 {lab=set_tail}
C {lab_pin.sym} 440 280 0 1 {name=l97 lab=set_tail}
N 420 220 380 220 {lab=vss}
C {lab_pin.sym} 380 220 0 0 {name=l98 lab=vss}
T {20u xhigh_po: 147k, late release of MNL} 350 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 220 0 0 {name=RRST
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 780 190 780 160 {lab=reset}
C {lab_pin.sym} 780 160 0 1 {name=l99 lab=reset}
N 780 250 780 280 {lab=reset_tail}
C {lab_pin.sym} 780 280 0 1 {name=l100 lab=reset_tail}
N 760 220 720 220 {lab=vss}
C {lab_pin.sym} 720 220 0 0 {name=l101 lab=vss}
T {20u xhigh_po: 147k, late release of MNR} 690 290 0 0 0.2 0.2 {}
