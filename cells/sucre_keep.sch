v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-up keeper of a level shifter latch} -300 -300 0 0 0.5 0.5 {}
T {With vdd18 absent nothing else pulls either latch node down. As vdd5 ramps, MKS wins on current in a slow ramp
and the gate load on low wins on a fast one, so low ends at ground and high at vdd5.
With vdd18 present the shifter's own pull-downs override both.} -300 -240 0 0 0.3 0.3 {}
C {iopin.sym} -300 40 0 0 {name=p1 lab=low}
N -300 40 -240 40 {lab=low}
C {lab_pin.sym} -240 40 0 1 {name=l1 lab=low}
C {iopin.sym} -300 100 0 0 {name=p2 lab=high}
N -300 100 -240 100 {lab=high}
C {lab_pin.sym} -240 100 0 1 {name=l2 lab=high}
C {iopin.sym} -300 160 0 0 {name=p3 lab=vss}
N -300 160 -240 160 {lab=vss}
C {lab_pin.sym} -240 160 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 60 0 0 {name=MKS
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
N 120 30 120 0 {lab=low}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=low}
N 120 90 120 120 {lab=vss}
C {lab_pin.sym} 120 120 0 1 {name=l5 lab=vss}
N 120 60 160 60 {lab=vss}
C {lab_pin.sym} 160 60 0 1 {name=l6 lab=vss}
N 80 60 40 60 {lab=high}
C {lab_pin.sym} 40 60 0 0 {name=l7 lab=high}
T {1u/0.5u: 38 times MKW in W/L, small gate on high} 10 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 60 0 0 {name=MKW
W=0.42
L=8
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
N 460 30 460 0 {lab=high}
C {lab_pin.sym} 460 0 0 1 {name=l8 lab=high}
N 460 90 460 120 {lab=vss}
C {lab_pin.sym} 460 120 0 1 {name=l9 lab=vss}
N 460 60 500 60 {lab=vss}
C {lab_pin.sym} 500 60 0 1 {name=l10 lab=vss}
N 420 60 380 60 {lab=low}
C {lab_pin.sym} 380 60 0 0 {name=l11 lab=low}
T {0.42u/8u: weak, its 3.4 um2 gate holds low back on fast ramps} 350 130 0 0 0.2 0.2 {}
