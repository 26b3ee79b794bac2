* Sequencer outputs stepped from receive into transmit, 80 ns a step, through kit buffers
vstep_shunt shunt_src 0 pwl(0 0 100n 0 100.5n {vdd})
vstep_rx rx_src 0 pwl(0 {vdd} 180n {vdd} 180.5n 0)
vstep_well well_src 0 pwl(0 {vdd} 260n {vdd} 260.5n 0)
vstep_dis dis_src 0 pwl(0 {vdd} 340n {vdd} 340.5n 0)
vstep_chg chg_src 0 pwl(0 0 420n 0 420.5n {vdd})
xbuf_shunt shunt_src vss vss vdd18 vdd18 shunt_on sky130_fd_sc_hd__buf_2
xbuf_rx rx_src vss vss vdd18 vdd18 rx_on sky130_fd_sc_hd__buf_2
xbuf_well well_src vss vss vdd18 vdd18 well_rx sky130_fd_sc_hd__buf_2
xbuf_dis dis_src vss vss vdd18 vdd18 boot_dis sky130_fd_sc_hd__buf_2
xbuf_chg chg_src vss vss vdd18 vdd18 boot_chg sky130_fd_sc_hd__buf_2
