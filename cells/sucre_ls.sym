v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -70 80 70 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -40 -70 -40 -90 {}
L 4 40 -70 40 -90 {}
L 4 0 70 0 90 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=out_b dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=out_slow dir=out}
B 5 97.5 17.5 102.5 22.5 {name=latch dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=latch_b dir=inout}
B 5 -42.5 -92.5 -37.5 -87.5 {name=vdd18 dir=inout}
B 5 37.5 -92.5 42.5 -87.5 {name=vdd5 dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@symname} -45 20 0 0 0.25 0.25 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
T {in} -75 -27 0 0 0.2 0.2 {}
T {out} 75 -47 0 1 0.2 0.2 {}
T {out_b} 75 -27 0 1 0.2 0.2 {}
T {out_slow} 75 -7 0 1 0.2 0.2 {}
T {latch} 75 13 0 1 0.2 0.2 {}
T {latch_b} 75 33 0 1 0.2 0.2 {}
T {vdd18} -35 -65 0 0 0.2 0.2 {}
T {vdd5} 45 -65 0 0 0.2 0.2 {}
T {vss} 5 50 0 0 0.2 0.2 {}
