v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=tx}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=pmut}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=chg}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=dis}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=well_rx}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=vdd5}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
T {TX switch and well} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -550 0 0 {name=MT
L=0.5
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 120 -580 120 -600 {lab=tx}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l_16 sig_type=std_logic lab=tx}
N 120 -520 120 -500 {lab=pmut}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l_18 sig_type=std_logic lab=pmut}
N 80 -550 60 -550 {lab=G}
C {devices/lab_pin.sym} 60 -550 0 0 {name=l_20 sig_type=std_logic lab=G}
N 120 -550 140 -550 {lab=PW}
C {devices/lab_pin.sym} 140 -550 0 1 {name=l_22 sig_type=std_logic lab=PW}
T {100u/0.5u nf=10: Ron 19 ohm at 3.6 V drive, ss_cold} 160 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -550 0 0 {name=MWT
L=0.5
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 820 -580 820 -600 {lab=PW}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l_26 sig_type=std_logic lab=PW}
N 820 -520 820 -500 {lab=pmut}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l_28 sig_type=std_logic lab=pmut}
N 780 -550 760 -550 {lab=G}
C {devices/lab_pin.sym} 760 -550 0 0 {name=l_30 sig_type=std_logic lab=G}
N 820 -550 840 -550 {lab=PW}
C {devices/lab_pin.sym} 840 -550 0 1 {name=l_32 sig_type=std_logic lab=PW}
T {5u/0.5u: PW tracks pmut within 20 mV on 20 ns edges} 860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -550 0 0 {name=MWG
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1520 -580 1520 -600 {lab=PW}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l_36 sig_type=std_logic lab=PW}
N 1520 -520 1520 -500 {lab=vss}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l_38 sig_type=std_logic lab=vss}
N 1480 -550 1460 -550 {lab=well_rx}
C {devices/lab_pin.sym} 1460 -550 0 0 {name=l_40 sig_type=std_logic lab=well_rx}
N 1520 -550 1540 -550 {lab=vss}
C {devices/lab_pin.sym} 1540 -550 0 1 {name=l_42 sig_type=std_logic lab=vss}
T {10u/0.5u: ties PW to vss in RX} 1560 -610 0 0 0.2 0.2 {}
T {Bootstrap capacitor} 0 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -280 0 0 {name=CB1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 100 -310 100 -330 {lab=G}
C {devices/lab_pin.sym} 100 -330 0 1 {name=l_59 sig_type=std_logic lab=G}
N 100 -250 100 -230 {lab=pmut}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l_61 sig_type=std_logic lab=pmut}
T {4 x 15.5u x 15.5u = 1.96 pF, c1 (met3 bottom plate) on pmut} 120 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -280 0 0 {name=CB2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 350 -310 350 -330 {lab=G}
C {devices/lab_pin.sym} 350 -330 0 1 {name=l_65 sig_type=std_logic lab=G}
N 350 -250 350 -230 {lab=pmut}
C {devices/lab_pin.sym} 350 -230 0 1 {name=l_67 sig_type=std_logic lab=pmut}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -280 0 0 {name=CB3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 600 -310 600 -330 {lab=G}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l_70 sig_type=std_logic lab=G}
N 600 -250 600 -230 {lab=pmut}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l_72 sig_type=std_logic lab=pmut}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -280 0 0 {name=CB4 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 850 -310 850 -330 {lab=G}
C {devices/lab_pin.sym} 850 -330 0 1 {name=l_75 sig_type=std_logic lab=G}
N 850 -250 850 -230 {lab=pmut}
C {devices/lab_pin.sym} 850 -230 0 1 {name=l_77 sig_type=std_logic lab=pmut}
T {Charger and hold path} 0 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 -20 0 0 {name=MC
L=0.9
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X}
N 120 -50 120 -70 {lab=G}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l_81 sig_type=std_logic lab=G}
N 120 10 120 30 {lab=boot_b}
C {devices/lab_pin.sym} 120 30 0 1 {name=l_83 sig_type=std_logic lab=boot_b}
N 80 -20 60 -20 {lab=vdd5}
C {devices/lab_pin.sym} 60 -20 0 0 {name=l_85 sig_type=std_logic lab=vdd5}
N 120 -20 140 -20 {lab=vss}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l_87 sig_type=std_logic lab=vss}
T {100u/0.9u nf=10: 21 ohm of the hold path at ss_cold,
its drain costs 2 % of the bootstrap on each edge} 160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -20 0 0 {name=MBP
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 820 10 820 30 {lab=boot_b}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_91 sig_type=std_logic lab=boot_b}
N 820 -50 820 -70 {lab=vdd5}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l_93 sig_type=std_logic lab=vdd5}
N 780 -20 760 -20 {lab=mbp_g}
C {devices/lab_pin.sym} 760 -20 0 0 {name=l_95 sig_type=std_logic lab=mbp_g}
N 820 -20 840 -20 {lab=vdd5}
C {devices/lab_pin.sym} 840 -20 0 1 {name=l_97 sig_type=std_logic lab=vdd5}
T {2u/0.5u: small to limit the charge it leaves on boot_b at turn-off} 860 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -20 0 0 {name=MBN
L=0.5
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1520 -50 1520 -70 {lab=boot_b}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l_101 sig_type=std_logic lab=boot_b}
N 1520 10 1520 30 {lab=vss}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l_103 sig_type=std_logic lab=vss}
N 1480 -20 1460 -20 {lab=mbn_g}
C {devices/lab_pin.sym} 1460 -20 0 0 {name=l_105 sig_type=std_logic lab=mbn_g}
N 1520 -20 1540 -20 {lab=vss}
C {devices/lab_pin.sym} 1540 -20 0 1 {name=l_107 sig_type=std_logic lab=vss}
T {200u/0.5u nf=20: 9 ohm of the hold path at ss_cold} 1560 -80 0 0 0.2 0.2 {}
T {Break-before-make drive} 0 170 0 0 0.3 0.3 {}
T {Each NAND takes the gate of the other power device, so MBP and MBN never conduct together} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 330 0 0 {name=MCP1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 120 360 120 380 {lab=mbp_g}
C {devices/lab_pin.sym} 120 380 0 1 {name=l_113 sig_type=std_logic lab=mbp_g}
N 120 300 120 280 {lab=vdd5}
C {devices/lab_pin.sym} 120 280 0 1 {name=l_115 sig_type=std_logic lab=vdd5}
N 80 330 60 330 {lab=chg}
C {devices/lab_pin.sym} 60 330 0 0 {name=l_117 sig_type=std_logic lab=chg}
N 120 330 140 330 {lab=vdd5}
C {devices/lab_pin.sym} 140 330 0 1 {name=l_119 sig_type=std_logic lab=vdd5}
T {2u/0.5u: light load, MBP gate only} 160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 330 0 0 {name=MCP2
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 520 360 520 380 {lab=mbp_g}
C {devices/lab_pin.sym} 520 380 0 1 {name=l_123 sig_type=std_logic lab=mbp_g}
N 520 300 520 280 {lab=vdd5}
C {devices/lab_pin.sym} 520 280 0 1 {name=l_125 sig_type=std_logic lab=vdd5}
N 480 330 460 330 {lab=mbn_off}
C {devices/lab_pin.sym} 460 330 0 0 {name=l_127 sig_type=std_logic lab=mbn_off}
N 520 330 540 330 {lab=vdd5}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_129 sig_type=std_logic lab=vdd5}
T {2u/0.5u} 560 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 500 0 0 {name=MCN1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 120 470 120 450 {lab=mbp_g}
C {devices/lab_pin.sym} 120 450 0 1 {name=l_133 sig_type=std_logic lab=mbp_g}
N 120 530 120 550 {lab=chg_n}
C {devices/lab_pin.sym} 120 550 0 1 {name=l_135 sig_type=std_logic lab=chg_n}
N 80 500 60 500 {lab=chg}
C {devices/lab_pin.sym} 60 500 0 0 {name=l_137 sig_type=std_logic lab=chg}
N 120 500 140 500 {lab=vss}
C {devices/lab_pin.sym} 140 500 0 1 {name=l_139 sig_type=std_logic lab=vss}
T {2u/0.5u} 160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 500 0 0 {name=MCN2
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 520 470 520 450 {lab=chg_n}
C {devices/lab_pin.sym} 520 450 0 1 {name=l_143 sig_type=std_logic lab=chg_n}
N 520 530 520 550 {lab=vss}
C {devices/lab_pin.sym} 520 550 0 1 {name=l_145 sig_type=std_logic lab=vss}
N 480 500 460 500 {lab=mbn_off}
C {devices/lab_pin.sym} 460 500 0 0 {name=l_147 sig_type=std_logic lab=mbn_off}
N 520 500 540 500 {lab=vss}
C {devices/lab_pin.sym} 540 500 0 1 {name=l_149 sig_type=std_logic lab=vss}
T {2u/0.5u} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 330 0 0 {name=MDP1
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 1020 360 1020 380 {lab=mbn_g_b}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l_153 sig_type=std_logic lab=mbn_g_b}
N 1020 300 1020 280 {lab=vdd5}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l_155 sig_type=std_logic lab=vdd5}
N 980 330 960 330 {lab=dis}
C {devices/lab_pin.sym} 960 330 0 0 {name=l_157 sig_type=std_logic lab=dis}
N 1020 330 1040 330 {lab=vdd5}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l_159 sig_type=std_logic lab=vdd5}
T {4u/0.5u: a stronger pull-up kicks mbp_g through the wiring} 1060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 330 0 0 {name=MDP2
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 360 1420 380 {lab=mbn_g_b}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l_163 sig_type=std_logic lab=mbn_g_b}
N 1420 300 1420 280 {lab=vdd5}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l_165 sig_type=std_logic lab=vdd5}
N 1380 330 1360 330 {lab=mbp_g}
C {devices/lab_pin.sym} 1360 330 0 0 {name=l_167 sig_type=std_logic lab=mbp_g}
N 1420 330 1440 330 {lab=vdd5}
C {devices/lab_pin.sym} 1440 330 0 1 {name=l_169 sig_type=std_logic lab=vdd5}
T {2u/0.5u: small, so mbn_g_b couples little onto mbp_g} 1460 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 500 0 0 {name=MDN1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1020 470 1020 450 {lab=mbn_g_b}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l_173 sig_type=std_logic lab=mbn_g_b}
N 1020 530 1020 550 {lab=dis_n}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l_175 sig_type=std_logic lab=dis_n}
N 980 500 960 500 {lab=dis}
C {devices/lab_pin.sym} 960 500 0 0 {name=l_177 sig_type=std_logic lab=dis}
N 1020 500 1040 500 {lab=vss}
C {devices/lab_pin.sym} 1040 500 0 1 {name=l_179 sig_type=std_logic lab=vss}
T {2u/0.5u} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 500 0 0 {name=MDN2
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 470 1420 450 {lab=dis_n}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l_183 sig_type=std_logic lab=dis_n}
N 1420 530 1420 550 {lab=vss}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l_185 sig_type=std_logic lab=vss}
N 1380 500 1360 500 {lab=mbp_g}
C {devices/lab_pin.sym} 1360 500 0 0 {name=l_187 sig_type=std_logic lab=mbp_g}
N 1420 500 1440 500 {lab=vss}
C {devices/lab_pin.sym} 1440 500 0 1 {name=l_189 sig_type=std_logic lab=vss}
T {2u/0.5u} 1460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 330 0 0 {name=MGP
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 1920 360 1920 380 {lab=mbn_g}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l_193 sig_type=std_logic lab=mbn_g}
N 1920 300 1920 280 {lab=vdd5}
C {devices/lab_pin.sym} 1920 280 0 1 {name=l_195 sig_type=std_logic lab=vdd5}
N 1880 330 1860 330 {lab=mbn_g_b}
C {devices/lab_pin.sym} 1860 330 0 0 {name=l_197 sig_type=std_logic lab=mbn_g_b}
N 1920 330 1940 330 {lab=vdd5}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l_199 sig_type=std_logic lab=vdd5}
T {1u/1u: weak, so that MGN2 overrides it while boot_b is high, yet holds mbn_g against the fall of mbn_g_b when boot_b is already low} 1960 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 500 0 0 {name=MGN
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1920 470 1920 450 {lab=mbn_g}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l_203 sig_type=std_logic lab=mbn_g}
N 1920 530 1920 550 {lab=vss}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l_205 sig_type=std_logic lab=vss}
N 1880 500 1860 500 {lab=mbn_g_b}
C {devices/lab_pin.sym} 1860 500 0 0 {name=l_207 sig_type=std_logic lab=mbn_g_b}
N 1920 500 1940 500 {lab=vss}
C {devices/lab_pin.sym} 1940 500 0 1 {name=l_209 sig_type=std_logic lab=vss}
T {1u/1u: slow MBN turn-off keeps G within 50 mV at entry} 1960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 330 0 0 {name=MFP
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 2720 360 2720 380 {lab=mbn_off}
C {devices/lab_pin.sym} 2720 380 0 1 {name=l_213 sig_type=std_logic lab=mbn_off}
N 2720 300 2720 280 {lab=mbn_off_up}
C {devices/lab_pin.sym} 2720 280 0 1 {name=l_215 sig_type=std_logic lab=mbn_off_up}
N 2680 330 2660 330 {lab=mbn_g}
C {devices/lab_pin.sym} 2660 330 0 0 {name=l_217 sig_type=std_logic lab=mbn_g}
N 2720 330 2740 330 {lab=vdd5}
C {devices/lab_pin.sym} 2740 330 0 1 {name=l_219 sig_type=std_logic lab=vdd5}
T {4u/0.5u: holds mbn_off against the rise of mbp_g} 2760 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 500 0 0 {name=MFN
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 2720 470 2720 450 {lab=mbn_off}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l_223 sig_type=std_logic lab=mbn_off}
N 2720 530 2720 550 {lab=vss}
C {devices/lab_pin.sym} 2720 550 0 1 {name=l_225 sig_type=std_logic lab=vss}
N 2680 500 2660 500 {lab=mbn_g}
C {devices/lab_pin.sym} 2660 500 0 0 {name=l_227 sig_type=std_logic lab=mbn_g}
N 2720 500 2740 500 {lab=vss}
C {devices/lab_pin.sym} 2740 500 0 1 {name=l_229 sig_type=std_logic lab=vss}
T {4u/0.5u: low threshold, mbn_off rises once MBN is off} 2760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -280 0 0 {name=CBB model=cap_mim_m3_1 W=28 L=16 MF=1 spiceprefix=X}
N 3400 -310 3400 -330 {lab=boot_b}
C {devices/lab_pin.sym} 3400 -330 0 1 {name=l_cbb_top sig_type=std_logic lab=boot_b}
N 3400 -250 3400 -230 {lab=vss}
C {devices/lab_pin.sym} 3400 -230 0 1 {name=l_cbb_bottom sig_type=std_logic lab=vss}
T {28u x 16u, 0.9 pF: holds boot_b within the rails while it floats between the phases, and halves the charge MBP leaves on it at turn-off} 3460 -300 0 0 0.2 0.2 {}
T {Soft discharge} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 800 0 0 {name=MBS
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 120 770 120 750 {lab=boot_b}
C {devices/lab_pin.sym} 120 750 0 1 {name=l_mbs_t sig_type=std_logic lab=boot_b}
N 120 830 120 850 {lab=vss}
C {devices/lab_pin.sym} 120 850 0 1 {name=l_mbs_b sig_type=std_logic lab=vss}
N 80 800 60 800 {lab=mbs_g}
C {devices/lab_pin.sym} 60 800 0 0 {name=l_mbs_g sig_type=std_logic lab=mbs_g}
N 120 800 140 800 {lab=vss}
C {devices/lab_pin.sym} 140 800 0 1 {name=l_mbs_s sig_type=std_logic lab=vss}
T {1u/0.5u: about 0.6 mA, so G falls at 0.13 to 0.19 V/ns while MT still holds the pin} 160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=MSP
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 820 770 820 750 {lab=vdd5}
C {devices/lab_pin.sym} 820 750 0 1 {name=l_msp_t sig_type=std_logic lab=vdd5}
N 820 830 820 850 {lab=mbs_g}
C {devices/lab_pin.sym} 820 850 0 1 {name=l_msp_b sig_type=std_logic lab=mbs_g}
N 780 800 760 800 {lab=mbn_g_b}
C {devices/lab_pin.sym} 760 800 0 0 {name=l_msp_g sig_type=std_logic lab=mbn_g_b}
N 820 800 840 800 {lab=vdd5}
C {devices/lab_pin.sym} 840 800 0 1 {name=l_msp_s sig_type=std_logic lab=vdd5}
T {2u/0.5u: holds mbs_g at vdd5 against the rise of mbn_g_b at the entry} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 970 0 0 {name=MSN
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 820 940 820 920 {lab=mbs_g}
C {devices/lab_pin.sym} 820 920 0 1 {name=l_msn_t sig_type=std_logic lab=mbs_g}
N 820 1000 820 1020 {lab=vss}
C {devices/lab_pin.sym} 820 1020 0 1 {name=l_msn_b sig_type=std_logic lab=vss}
N 780 970 760 970 {lab=mbn_g_b}
C {devices/lab_pin.sym} 760 970 0 0 {name=l_msn_g sig_type=std_logic lab=mbn_g_b}
N 820 970 840 970 {lab=vss}
C {devices/lab_pin.sym} 840 970 0 1 {name=l_msn_s sig_type=std_logic lab=vss}
T {2u/0.5u: holds mbs_g low against the edges of mbn_g_b} 860 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 970 0 0 {name=MGN2
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1520 940 1520 920 {lab=mbn_g}
C {devices/lab_pin.sym} 1520 920 0 1 {name=l_mgn2_t sig_type=std_logic lab=mbn_g}
N 1520 1000 1520 1020 {lab=vss}
C {devices/lab_pin.sym} 1520 1020 0 1 {name=l_mgn2_b sig_type=std_logic lab=vss}
N 1480 970 1460 970 {lab=boot_b}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l_mgn2_g sig_type=std_logic lab=boot_b}
N 1520 970 1540 970 {lab=vss}
C {devices/lab_pin.sym} 1540 970 0 1 {name=l_mgn2_s sig_type=std_logic lab=vss}
T {8u/0.5u: overrides MGP until boot_b, and with it G, is below about 1 V, and holds mbn_g at ground while boot_b steps down through MBN's gate-drain overlap} 1560 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 800 0 0 {name=MFP2
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 2220 770 2220 750 {lab=vdd5}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l_mfp2_t sig_type=std_logic lab=vdd5}
N 2220 830 2220 850 {lab=mbn_off_up}
C {devices/lab_pin.sym} 2220 850 0 1 {name=l_mfp2_b sig_type=std_logic lab=mbn_off_up}
N 2180 800 2160 800 {lab=mbs_g}
C {devices/lab_pin.sym} 2160 800 0 0 {name=l_mfp2_g sig_type=std_logic lab=mbs_g}
N 2220 800 2240 800 {lab=vdd5}
C {devices/lab_pin.sym} 2240 800 0 1 {name=l_mfp2_s sig_type=std_logic lab=vdd5}
T {2u/0.5u: on the rail side, so the node between it and MFP never floats above vdd5} 2260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 970 0 0 {name=MFN2
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 2220 940 2220 920 {lab=mbn_off}
C {devices/lab_pin.sym} 2220 920 0 1 {name=l_mfn2_t sig_type=std_logic lab=mbn_off}
N 2220 1000 2220 1020 {lab=vss}
C {devices/lab_pin.sym} 2220 1020 0 1 {name=l_mfn2_b sig_type=std_logic lab=vss}
N 2180 970 2160 970 {lab=mbs_g}
C {devices/lab_pin.sym} 2160 970 0 0 {name=l_mfn2_g sig_type=std_logic lab=mbs_g}
N 2220 970 2240 970 {lab=vss}
C {devices/lab_pin.sym} 2240 970 0 1 {name=l_mfn2_s sig_type=std_logic lab=vss}
T {2u/0.5u: small, since mbs_g's edge kicks mbn_off through it} 2260 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 800 0 0 {name=MWD
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 2920 770 2920 750 {lab=PW}
C {devices/lab_pin.sym} 2920 750 0 1 {name=l_mwd_t sig_type=std_logic lab=PW}
N 2920 830 2920 850 {lab=vss}
C {devices/lab_pin.sym} 2920 850 0 1 {name=l_mwd_b sig_type=std_logic lab=vss}
N 2880 800 2860 800 {lab=mbn_g}
C {devices/lab_pin.sym} 2860 800 0 0 {name=l_mwd_g sig_type=std_logic lab=mbn_g}
N 2920 800 2940 800 {lab=vss}
C {devices/lab_pin.sym} 2940 800 0 1 {name=l_mwd_s sig_type=std_logic lab=vss}
T {2u/0.5u: grounds PW as MBN pulls G the last volt down, since MWT is off by then} 2960 740 0 0 0.2 0.2 {}
