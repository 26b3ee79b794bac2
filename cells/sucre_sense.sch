v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=pmut}
N -400 -200 -360 -200 {lab=pmut}
C {lab_pin.sym} -360 -200 2 0 {name=l2 sig_type=std_logic lab=pmut}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=well_rx}
N -400 -170 -360 -170 {lab=well_rx}
C {lab_pin.sym} -360 -170 2 0 {name=l5 sig_type=std_logic lab=well_rx}
C {opin.sym} -400 -140 0 0 {name=p3 lab=pmut_low}
N -400 -140 -360 -140 {lab=pmut_low}
C {lab_pin.sym} -360 -140 2 0 {name=l8 sig_type=std_logic lab=pmut_low}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vdd18}
N -400 -110 -360 -110 {lab=vdd18}
C {lab_pin.sym} -360 -110 2 0 {name=l11 sig_type=std_logic lab=vdd18}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}
N -400 -80 -360 -80 {lab=vss}
C {lab_pin.sym} -360 -80 2 0 {name=l14 sig_type=std_logic lab=vss}
T {PMUT low detector} -420 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=MP1 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -280 20 -310 {lab=vdd18}
C {lab_pin.sym} 20 -310 3 0 {name=l18 sig_type=std_logic lab=vdd18}
N 20 -220 20 -190 {lab=stack}
C {lab_pin.sym} 20 -190 1 0 {name=l20 sig_type=std_logic lab=stack}
N -20 -250 -50 -250 {lab=well_rx}
C {lab_pin.sym} -50 -250 0 0 {name=l22 sig_type=std_logic lab=well_rx}
N 20 -250 50 -250 {lab=vdd18}
C {lab_pin.sym} 50 -250 2 0 {name=l24 sig_type=std_logic lab=vdd18}
T {1u/1u: enable, off in RX} 70 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP2 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -130 20 -160 {lab=stack}
C {lab_pin.sym} 20 -160 3 0 {name=l28 sig_type=std_logic lab=stack}
N 20 -70 20 -40 {lab=pmut_low}
C {lab_pin.sym} 20 -40 1 0 {name=l30 sig_type=std_logic lab=pmut_low}
N -20 -100 -50 -100 {lab=pmut}
C {lab_pin.sym} -50 -100 0 0 {name=l32 sig_type=std_logic lab=pmut}
N 20 -100 50 -100 {lab=vdd18}
C {lab_pin.sym} 50 -100 2 0 {name=l34 sig_type=std_logic lab=vdd18}
T {1u/1u: weak, trip point 0.65 to 0.71 V with MN1} 70 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MN1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 70 20 40 {lab=pmut_low}
C {lab_pin.sym} 20 40 3 0 {name=l38 sig_type=std_logic lab=pmut_low}
N 20 130 20 160 {lab=vss}
C {lab_pin.sym} 20 160 1 0 {name=l40 sig_type=std_logic lab=vss}
N -20 100 -50 100 {lab=pmut}
C {lab_pin.sym} -50 100 0 0 {name=l42 sig_type=std_logic lab=pmut}
N 20 100 50 100 {lab=vss}
C {lab_pin.sym} 50 100 2 0 {name=l44 sig_type=std_logic lab=vss}
T {4u/0.5u: strong, trip point just below its Vth} 70 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MN2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 320 70 320 40 {lab=pmut_low}
C {lab_pin.sym} 320 40 3 0 {name=l48 sig_type=std_logic lab=pmut_low}
N 320 130 320 160 {lab=vss}
C {lab_pin.sym} 320 160 1 0 {name=l50 sig_type=std_logic lab=vss}
N 280 100 250 100 {lab=well_rx}
C {lab_pin.sym} 250 100 0 0 {name=l52 sig_type=std_logic lab=well_rx}
N 320 100 350 100 {lab=vss}
C {lab_pin.sym} 350 100 2 0 {name=l54 sig_type=std_logic lab=vss}
T {1u/0.5u: holds the output low in RX} 370 130 0 0 0.25 0.25 {}
T {Thick-oxide devices throughout because the pmut gates see up to 5.5 V.} -420 250 0 0 0.25 0.25 {}
