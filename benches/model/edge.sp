* SUCRE model comparison: RX spike of the extracted core on the pulser edges
.option vntol=1n abstol=1p

vdd18 vdd18 0 {vdd}
vdd5 vdd5 0 {vdd5}
vss vss 0 0

.include @root@/benches/controls_tx.spice
.include @root@/benches/model/edges.spice

xdut txp txn pmutp pmutn rxp rxn shunt_on rx_on well_rx boot_dis boot_chg
+ pmut_low_p pmut_low_n vdd18 vdd5 vss sucre_core

xpmut_p pmutp vss pmut_electrode
xpmut_n pmutn vss pmut_electrode
xfront_p rxp vss front_end
xfront_n rxn vss front_end
.include @root@/benches/board.spice
clow_p pmut_low_p 0 5f
clow_n pmut_low_n 0 5f

* Gear, since the trapezoidal rule rings on the 5 V gate nodes.
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 760n 0 50p
wrdata edge.txt v(pulse_p) v(pulse_n) v(pmutp) v(pmutn) v(rxp) v(rxn)
.endc
.end
