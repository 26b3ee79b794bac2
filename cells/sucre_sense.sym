v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 60 -80 60 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pmut dir=inout}
L 4 -100 0 -80 0 {}
T {pmut} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=well_rx dir=in}
L 4 -100 20 -80 20 {}
T {well_rx} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=pmut_low dir=out}
L 4 80 0 100 0 {}
T {pmut_low} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd18 dir=inout}
L 4 80 20 100 20 {}
T {vdd18} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -80 -40 0 0 0.25 0.25 {}
T {@name} -80 65 0 0 0.25 0.25 {}
