* Receive state through kit buffers, an idle pulser and the core, shared by the receive benches.
* The deck itself includes cells/sucre_core.spice, where signoff puts the extracted core instead.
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
clow_p pmut_low_p 0 5f
clow_n pmut_low_n 0 5f
