* SUCRE model record: RX spike of the behavioural model on one txp pulse
.option vntol=1n abstol=1p

vss vss 0 0

* transmit from the start
vmode mode 0 {vdd}

* pulser, 50 ohm, each ramp lasting 1.25 edge times (10-90 %)
vpulse_p pulse_p 0 pwl(0 0 100n 0 {100n + 1.25 * edge} {vdd5} 400n {vdd5} {400n + 1.25 * edge} 0)
rsource_p pulse_p txp 50
rsource_n 0 txn 50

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
tran 10p 700n 0 50p
wrdata spike_model.txt v(pulse_p) v(rxp) v(rxn)
.endc
.end
