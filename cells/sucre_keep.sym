v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=low dir=inout}
L 4 -80 -20 -60 -20 {}
T {low} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=high dir=inout}
L 4 -80 20 -60 20 {}
T {high} -55 14 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 5 25 0 0 0.2 0.2 {}
T {@symname} -60 -60 0 0 0.25 0.25 {}
T {@name} -60 45 0 0 0.25 0.25 {}
