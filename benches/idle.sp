* SUCRE idle: receive-mode current from both supplies, clock stopped, sequencer as kit cells
.param vdd=1.8 vdd5=5

vdd18 vdd18 0 {vdd}
vdd5 vdd5 0 {vdd5}
vss vss 0 0

* Reset, then 200 clock cycles, which take the switch through the ring-down hold at count 1
* down to receive; the clock then stops low.
vclk clk_src 0 pulse(0 {vdd} 200n 1n 1n 9n 20n 200)
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
vreq req_src 0 0
rclk clk_src clk 100
rrst rst_src rst_n 100
rreq req_src tx_req 100

xseq clk rst_n tx_req pmut_low_p pmut_low_n seq_shunt seq_rx seq_well seq_dis seq_chg tx_ready
+ vdd18 vss sucre_seq_cells
.include build/rtl/sucre_seq_cells.spice
clow_ready tx_ready 0 5f

xbuf_shunt seq_shunt vss vss vdd18 vdd18 shunt_on sky130_fd_sc_hd__buf_2
xbuf_rx seq_rx vss vss vdd18 vdd18 rx_on sky130_fd_sc_hd__buf_2
xbuf_well seq_well vss vss vdd18 vdd18 well_rx sky130_fd_sc_hd__buf_2
xbuf_dis seq_dis vss vss vdd18 vdd18 boot_dis sky130_fd_sc_hd__buf_2
xbuf_chg seq_chg vss vss vdd18 vdd18 boot_chg sky130_fd_sc_hd__buf_2

* idle pulser
rsource_p 0 txp 50
rsource_n 0 txn 50

xdut txp txn pmutp pmutn rxp rxn shunt_on rx_on well_rx boot_dis boot_chg
+ pmut_low_p pmut_low_n vdd18 vdd5 vss sucre_core
.include cells/sucre_core.spice

xpmut_p pmutp vss pmut_electrode
xpmut_n pmutn vss pmut_electrode
xfront_p rxp vss front_end
xfront_n rxn vss front_end
.include benches/board.spice

* The PMUT pins charge through the front end's 100 kohm (about 2.4 us), so we measure 25 us after the clock stops.
* Nothing is printed unless both shunts are off and both series switches on while we measure.
.csparam vdd5_level={vdd5}
.control
set wr_singlescale
set wr_vecnames
tran 10n 30u 0 20n
meas tran i18 avg i(vdd18) from=29u to=30u
meas tran i5 avg i(vdd5) from=29u to=30u
meas tran shunt_gate_max max v(xdut.shunt_gate) from=29u to=30u
meas tran series_gate_min min v(xdut.rx_gate) from=29u to=30u
wrdata idle.txt v(shunt_on) v(rxp) v(rxn)
if (shunt_gate_max < 0.1) & (series_gate_min > vdd5_level - 0.1)
  let iq_ua = -(i18 + i5) * 1e6
  print iq_ua
else
  echo "idle: the switch is not in receive while the current is measured"
end
.endc
.end
