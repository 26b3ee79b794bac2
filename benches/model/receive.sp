* SUCRE model fit: RX on-resistance over the receive range
* The test drops are a few millivolts on levels of volts, too fine for the default tolerances.
.option reltol=1e-6 vntol=1n

vdd18 vdd18 0 {vdd}
vdd5 vdd5 0 {vdd5}
vss vss 0 0

* receive state throughout, through kit buffers
vshunt shunt_src 0 0
vrx rx_src 0 {vdd}
vwell well_src 0 {vdd}
vdis dis_src 0 {vdd}
vchg chg_src 0 0
xbuf_shunt shunt_src vss vss vdd18 vdd18 shunt_on sky130_fd_sc_hd__buf_2
xbuf_rx rx_src vss vss vdd18 vdd18 rx_on sky130_fd_sc_hd__buf_2
xbuf_well well_src vss vss vdd18 vdd18 well_rx sky130_fd_sc_hd__buf_2
xbuf_dis dis_src vss vss vdd18 vdd18 boot_dis sky130_fd_sc_hd__buf_2
xbuf_chg chg_src vss vss vdd18 vdd18 boot_chg sky130_fd_sc_hd__buf_2

* idle pulser
rsource_p 0 txp 50
rsource_n 0 txn 50

xdut txp txn pmutp pmutn rxp rxn shunt_on rx_on well_rx boot_dis boot_chg
+ pmut_low_p pmut_low_n vdd18 vdd5 vss sucre_core

* both PMUT pins at the swept level, a test current drawn through each switch, then returned
vlevel level 0 0.9
vpin_p level pmutp 0
vpin_n level pmutn 0
xfront_p rxp vss front_end
xfront_n rxn vss front_end
.include @root@/benches/board.spice
itest_p rxp 0 {rx_test}
itest_n rxn 0 {rx_test}
clow_p pmut_low_p 0 5f
clow_n pmut_low_n 0 5f

.control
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
