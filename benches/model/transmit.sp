* SUCRE model fit: TX on-resistance against bootstrap voltage, and the isolation network
* The test drops are a few millivolts on levels of volts, too fine for the default tolerances.
.option reltol=1e-6 vntol=1n

vdd18 vdd18 0 {vdd}
vdd5 vdd5 0 {vdd5}
vss vss 0 0

* transmit state throughout, through kit buffers
vshunt shunt_src 0 {vdd}
vrx rx_src 0 0
vwell well_src 0 0
vdis dis_src 0 0
vchg chg_src 0 {vdd}
xbuf_shunt shunt_src vss vss vdd18 vdd18 shunt_on sky130_fd_sc_hd__buf_2
xbuf_rx rx_src vss vss vdd18 vdd18 rx_on sky130_fd_sc_hd__buf_2
xbuf_well well_src vss vss vdd18 vdd18 well_rx sky130_fd_sc_hd__buf_2
xbuf_dis dis_src vss vss vdd18 vdd18 boot_dis sky130_fd_sc_hd__buf_2
xbuf_chg chg_src vss vss vdd18 vdd18 boot_chg sky130_fd_sc_hd__buf_2

* pulser, 50 ohm, at a DC level
vpulse_p pulse_p 0 dc 0 ac 0
vpulse_n pulse_n 0 dc 0 ac 0
rsource_p pulse_p txp 50
rsource_n pulse_n txn 50

xdut txp txn pmutp pmutn rxp rxn shunt_on rx_on well_rx boot_dis boot_chg
+ pmut_low_p pmut_low_n vdd18 vdd5 vss sucre_core

* No front end here, so that the isolation fit sees the switch's own RX node.
xpmut_p pmutp vss pmut_electrode
xpmut_n pmutn vss pmut_electrode
.include @root@/benches/board.spice
clow_p pmut_low_p 0 5f
clow_n pmut_low_n 0 5f

* test currents through the TX switches and into the RX pins
itx_p pmutp 0 {tx_test}
itx_n pmutn 0 {tx_test}
irx_p 0 rxp dc 0 ac 0
irx_n 0 rxn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd5[dc]
let half = supply / 2
let stepsize = supply / 20

* TX law: the gate holds its static charge while each pulser in turn raises its side, so
* the bootstrap voltage falls from its static value. A test current is drawn through each
* TX switch and then returned.
dc vpulse_p 0 $&half $&stepsize
wrdata transmit_p_sink.txt v(txp) v(pmutp) v(@gate_p@)
dc vpulse_n 0 $&half $&stepsize
wrdata transmit_n_sink.txt v(txn) v(pmutn) v(@gate_n@)
let returned = -@itx_p[dc]
alter itx_p dc = $&returned
alter itx_n dc = $&returned
dc vpulse_p 0 $&half $&stepsize
wrdata transmit_p_source.txt v(txp) v(pmutp) v(@gate_p@)
dc vpulse_n 0 $&half $&stepsize
wrdata transmit_n_source.txt v(txn) v(pmutn) v(@gate_n@)
alter itx_p dc = 0
alter itx_n dc = 0

* The off series switch couples about 60 % more when its drain and source sit at the same
* voltage, which they do only at the foot of an edge. The isolation network is therefore
* fitted with the PMUT pins at half the swing.
alter vpulse_p dc = $&half
alter vpulse_n dc = $&half

* isolation: each pulser in turn, then a current into each RX pin
alter vpulse_p acmag = 1
ac dec 10 1meg 1g
let through_re = real(v(rxp) / v(pmutp))
let through_im = imag(v(rxp) / v(pmutp))
wrdata isolation_p.txt through_re through_im
alter vpulse_p acmag = 0
alter vpulse_n acmag = 1
ac dec 10 1meg 1g
let through_re = real(v(rxn) / v(pmutn))
let through_im = imag(v(rxn) / v(pmutn))
wrdata isolation_n.txt through_re through_im
alter vpulse_n acmag = 0
alter irx_p acmag = 1
alter irx_n acmag = 1
ac dec 10 1meg 1g
let admittance_p_re = real(1 / v(rxp))
let admittance_p_im = imag(1 / v(rxp))
let admittance_n_re = real(1 / v(rxn))
let admittance_n_im = imag(1 / v(rxn))
wrdata isolation_rx.txt admittance_p_re admittance_p_im admittance_n_re admittance_n_im
.endc
.end
