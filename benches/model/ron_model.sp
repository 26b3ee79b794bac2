* SUCRE model record: RX on-resistance of the behavioural model over the receive range
* The test drops are a few millivolts on levels of volts, too fine for the default tolerances.
.option reltol=1e-6 vntol=1n

vss vss 0 0

* receive throughout
vmode mode 0 0

* idle pulser
rsource_p 0 txp 50
rsource_n 0 txn 50

.include @root@/benches/model/sucre_fit.spice
nmodel txp txn pmutp pmutn rxp rxn mode vss sucre_fit

* both PMUT pins at the swept level, a test current drawn through each switch, then returned
vlevel level 0 0.9
vpin_p level pmutp 0
vpin_n level pmutn 0
xfront_p rxp vss front_end
xfront_n rxn vss front_end
.include @root@/benches/board.spice
itest_p rxp 0 {rx_test}
itest_n rxn 0 {rx_test}

.control
pre_osdi @osdi@
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vlevel 0 1.8 0.1
wrdata receive_sink.txt v(pmutp) v(rxp) v(pmutn) v(rxn)
let returned = -@itest_p[dc]
alter itest_p dc = $&returned
alter itest_n dc = $&returned
dc vlevel 0 1.8 0.1
wrdata receive_source.txt v(pmutp) v(rxp) v(pmutn) v(rxn)
.endc
.end
