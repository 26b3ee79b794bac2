* SUCRE rx_linearity: harmonics of the receive path, the echo arriving through the PMUT's 20 pF
.param vdd=1.8 vdd5=5

vdd18 vdd18 0 {vdd}
vdd5 vdd5 0 {vdd5}
vss vss 0 0

* receive state throughout, through kit buffers
.include benches/rx_hold.spice
.include cells/sucre_core.spice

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
