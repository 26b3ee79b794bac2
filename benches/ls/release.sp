* SUCRE release resistor alone: res_xhigh_po_0p35 at l = 20 um beside a plain resistor of its typical value with the card's tc1
.param vdd=1.8 vdd5=5
xrelease kit 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
rplain plain 0 147.3k tc1=-2.47e-3
vkit kit 0 0.1
vplain plain 0 0.1

.control
op
let kit_kohm = -0.1 / i(vkit) / 1000
let plain_kohm = -0.1 / i(vplain) / 1000
print kit_kohm plain_kohm
.endc
.end
