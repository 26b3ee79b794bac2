* Multiplexer sequencer in Icarus, with its bridges and the kit buffers on the 20 control lines

.model mux_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sucre_mux_seq.vvp"]
* One threshold for the bridge: an unknown band would give the flops two edges per clock edge.
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* d_cosim takes the ports in their declared order and each vector port from its left index
* down, so sel[1:0] is listed as sel1 sel0 and every [3:0] port from core 3 to core 0.
ainputs [ clk rst_n tx_req_level sel1 sel0 pmut_low_p3 pmut_low_p2 pmut_low_p1 pmut_low_p0
+ pmut_low_n3 pmut_low_n2 pmut_low_n1 pmut_low_n0 ]
+ [ d_clk d_rst_n d_tx_req d_sel1 d_sel0 d_pmut_low_p3 d_pmut_low_p2 d_pmut_low_p1 d_pmut_low_p0
+ d_pmut_low_n3 d_pmut_low_n2 d_pmut_low_n1 d_pmut_low_n0 ] to_digital
aseq [ d_clk d_rst_n d_tx_req d_sel1 d_sel0 d_pmut_low_p3 d_pmut_low_p2 d_pmut_low_p1
+ d_pmut_low_p0 d_pmut_low_n3 d_pmut_low_n2 d_pmut_low_n1 d_pmut_low_n0 ]
+ [ d_shunt3 d_shunt2 d_shunt1 d_shunt0 d_rx3 d_rx2 d_rx1 d_rx0 d_well3 d_well2 d_well1 d_well0
+ d_dis3 d_dis2 d_dis1 d_dis0 d_chg3 d_chg2 d_chg1 d_chg0 d_ready ] mux_sequencer
aoutputs [ d_shunt3 d_shunt2 d_shunt1 d_shunt0 d_rx3 d_rx2 d_rx1 d_rx0 d_well3 d_well2 d_well1
+ d_well0 d_dis3 d_dis2 d_dis1 d_dis0 d_chg3 d_chg2 d_chg1 d_chg0 d_ready ]
+ [ seq_shunt3 seq_shunt2 seq_shunt1 seq_shunt0 seq_rx3 seq_rx2 seq_rx1 seq_rx0 seq_well3
+ seq_well2 seq_well1 seq_well0 seq_dis3 seq_dis2 seq_dis1 seq_dis0 seq_chg3 seq_chg2 seq_chg1
+ seq_chg0 tx_ready ] to_analog
cready tx_ready 0 5f

xbuf_shunt0 seq_shunt0 vss vss vdd18 vdd18 shunt_on0 sky130_fd_sc_hd__buf_2
xbuf_rx0 seq_rx0 vss vss vdd18 vdd18 rx_on0 sky130_fd_sc_hd__buf_2
xbuf_well0 seq_well0 vss vss vdd18 vdd18 well_rx0 sky130_fd_sc_hd__buf_2
xbuf_dis0 seq_dis0 vss vss vdd18 vdd18 boot_dis0 sky130_fd_sc_hd__buf_2
xbuf_chg0 seq_chg0 vss vss vdd18 vdd18 boot_chg0 sky130_fd_sc_hd__buf_2

xbuf_shunt1 seq_shunt1 vss vss vdd18 vdd18 shunt_on1 sky130_fd_sc_hd__buf_2
xbuf_rx1 seq_rx1 vss vss vdd18 vdd18 rx_on1 sky130_fd_sc_hd__buf_2
xbuf_well1 seq_well1 vss vss vdd18 vdd18 well_rx1 sky130_fd_sc_hd__buf_2
xbuf_dis1 seq_dis1 vss vss vdd18 vdd18 boot_dis1 sky130_fd_sc_hd__buf_2
xbuf_chg1 seq_chg1 vss vss vdd18 vdd18 boot_chg1 sky130_fd_sc_hd__buf_2

xbuf_shunt2 seq_shunt2 vss vss vdd18 vdd18 shunt_on2 sky130_fd_sc_hd__buf_2
xbuf_rx2 seq_rx2 vss vss vdd18 vdd18 rx_on2 sky130_fd_sc_hd__buf_2
xbuf_well2 seq_well2 vss vss vdd18 vdd18 well_rx2 sky130_fd_sc_hd__buf_2
xbuf_dis2 seq_dis2 vss vss vdd18 vdd18 boot_dis2 sky130_fd_sc_hd__buf_2
xbuf_chg2 seq_chg2 vss vss vdd18 vdd18 boot_chg2 sky130_fd_sc_hd__buf_2

xbuf_shunt3 seq_shunt3 vss vss vdd18 vdd18 shunt_on3 sky130_fd_sc_hd__buf_2
xbuf_rx3 seq_rx3 vss vss vdd18 vdd18 rx_on3 sky130_fd_sc_hd__buf_2
xbuf_well3 seq_well3 vss vss vdd18 vdd18 well_rx3 sky130_fd_sc_hd__buf_2
xbuf_dis3 seq_dis3 vss vss vdd18 vdd18 boot_dis3 sky130_fd_sc_hd__buf_2
xbuf_chg3 seq_chg3 vss vss vdd18 vdd18 boot_chg3 sky130_fd_sc_hd__buf_2
