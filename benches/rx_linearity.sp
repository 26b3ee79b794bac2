* SUCRE rx_linearity: harmonics of the receive path, the echo arriving through the PMUT's 20 pF
.param vdd=1.8 vdd5=5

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
.include cells/sucre_core.spice
clow_p pmut_low_p 0 5f
clow_n pmut_low_n 0 5f

.include benches/rx_echo.spice
.include benches/board.spice

.control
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
