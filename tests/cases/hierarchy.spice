* Two levels of subcircuits around kit MOSFETs, written for the netlist walk test
.subckt half in out vss
XM1 out g 0 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XM2 out in g g sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 m=1
.ends half

.subckt core in out vss
xa in out vss half
xb mid mid vss half
c1 mid vss 10f
.ends core

xdut in out vss core
xother in out vss half
