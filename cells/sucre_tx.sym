v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 90 0 110 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 0 -90 0 -110 {}
L 4 -100 -60 -80 -60 {}
B 4 -80 -90 80 90 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=tx dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=pmut dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=chg dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=dis dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=well_rx dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd5 dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
T {tx} -75 -67 0 0 0.2 0.2 {}
T {pmut} 75 -47 0 1 0.2 0.2 {}
T {chg} -75 -7 0 0 0.2 0.2 {}
T {dis} -75 13 0 0 0.2 0.2 {}
T {well_rx} -75 33 0 0 0.2 0.2 {}
T {vdd5} 5 -85 0 0 0.2 0.2 {}
T {vss} 5 70 0 0 0.2 0.2 {}
