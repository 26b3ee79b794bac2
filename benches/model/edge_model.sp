* SUCRE model comparison: RX spike of the behavioural model on the pulser edges
.option vntol=1n abstol=1p

vss vss 0 0

* transmit from the start
vmode mode 0 {vdd}
.include @root@/benches/model/edges.spice

.include @root@/benches/model/sucre_fit.spice
nmodel txp txn pmutp pmutn rxp rxn mode vss sucre_fit

xpmut_p pmutp vss pmut_electrode
xpmut_n pmutn vss pmut_electrode
xfront_p rxp vss front_end
xfront_n rxn vss front_end
.include @root@/benches/board.spice

.options method=gear
.control
pre_osdi @osdi@
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 760n 0 50p
wrdata edge_model.txt v(pulse_p) v(pulse_n) v(pmutp) v(pmutn) v(rxp) v(rxn)
.endc
.end
