v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=pmut}
N -400 -200 -360 -200 {lab=pmut}
C {lab_pin.sym} -360 -200 2 0 {name=l2 sig_type=std_logic lab=pmut}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=rx}
N -400 -170 -360 -170 {lab=rx}
C {lab_pin.sym} -360 -170 2 0 {name=l5 sig_type=std_logic lab=rx}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=rx_on}
N -400 -140 -360 -140 {lab=rx_on}
C {lab_pin.sym} -360 -140 2 0 {name=l8 sig_type=std_logic lab=rx_on}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=shunt_on}
N -400 -110 -360 -110 {lab=shunt_on}
C {lab_pin.sym} -360 -110 2 0 {name=l11 sig_type=std_logic lab=shunt_on}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}
N -400 -80 -360 -80 {lab=vss}
C {lab_pin.sym} -360 -80 2 0 {name=l14 sig_type=std_logic lab=vss}
T {RX series switch and shunt} -420 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=MR W=100 L=0.5 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -180 20 -210 {lab=rx}
C {lab_pin.sym} 20 -210 3 0 {name=l18 sig_type=std_logic lab=rx}
N 20 -120 20 -90 {lab=pmut}
C {lab_pin.sym} 20 -90 1 0 {name=l20 sig_type=std_logic lab=pmut}
N -20 -150 -50 -150 {lab=rx_on}
C {lab_pin.sym} -50 -150 0 0 {name=l22 sig_type=std_logic lab=rx_on}
N 20 -150 50 -150 {lab=vss}
C {lab_pin.sym} 50 -150 2 0 {name=l24 sig_type=std_logic lab=vss}
T {100u/0.5u nf=10: Ron 22 ohm at 3.6 V drive (ss_cold)} 70 -120 0 0 0.25 0.25 {}
T {drain (inner fingers, smaller junction) on rx} 70 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MS W=135 L=0.5 nf=10 mult=1 ad=19.575 as=23.49 pd=137.9 ps=165.48 nrd=0.00214815 nrs=0.00214815 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 70 20 40 {lab=rx}
C {lab_pin.sym} 20 40 3 0 {name=l29 sig_type=std_logic lab=rx}
N 20 130 20 160 {lab=vss}
C {lab_pin.sym} 20 160 1 0 {name=l31 sig_type=std_logic lab=vss}
N -20 100 -50 100 {lab=shunt_on}
C {lab_pin.sym} -50 100 0 0 {name=l33 sig_type=std_logic lab=shunt_on}
N 20 100 50 100 {lab=vss}
C {lab_pin.sym} 50 100 2 0 {name=l35 sig_type=std_logic lab=vss}
T {135u/0.5u nf=10: Ron 14 ohm, holds rx during TX edges} 70 130 0 0 0.25 0.25 {}
