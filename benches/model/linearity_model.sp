* SUCRE model record: harmonics of the behavioural model on the rx_linearity bench's echo
vss vss 0 0

* receive throughout
vmode mode 0 0

* idle pulser
rsource_p 0 txp 50
rsource_n 0 txn 50

.include @root@/benches/model/sucre_fit.spice
nmodel txp txn pmutp pmutn rxp rxn mode vss sucre_fit

.include @root@/benches/rx_echo.spice

* The model has no capacitance on the PMUT pins, so its phase start and its replica follow the
* model's own C_out and its conductance at the 0.9 V bias.
.param c_nodes='c_out + 2p' c_pin=0 c_rx={c_out} r_on='1 / (g0 - 0.9 * h)'
.include @root@/benches/board.spice

.control
pre_osdi @osdi@
set num_threads=1
set wr_singlescale
set wr_vecnames
* With ngspice's default of 8 digits the written levels alone make a floor near 180 dB.
set numdgt=15
tran $&step_limit $&run_end 0 $&step_limit
wrdata rx_linearity.txt v(rxp) v(rxn) v(pmutp) v(pmutn) v(lin_rxp) v(lin_rxn)
echo "freq = $&freq" > rx_linearity_record.txt
echo "record_start = $&settle" >> rx_linearity_record.txt
echo "amp_vpp = $&amp_vpp" >> rx_linearity_record.txt
.endc
.end
