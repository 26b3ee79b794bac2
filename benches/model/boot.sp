* SUCRE model fit: bootstrap voltage when the pulser may first fire
vdd18 vdd18 0 {vdd}
vdd5 vdd5 0 {vdd5}
vss vss 0 0

.include @root@/benches/controls_tx.spice

* idle pulser
rsource_p 0 txp 50
rsource_n 0 txn 50

xdut txp txn pmutp pmutn rxp rxn shunt_on rx_on well_rx boot_dis boot_chg
+ pmut_low_p pmut_low_n vdd18 vdd5 vss sucre_core

xpmut_p pmutp vss pmut_electrode
xpmut_n pmutn vss pmut_electrode
xfront_p rxp vss front_end
xfront_n rxn vss front_end
.include @root@/benches/board.spice
clow_p pmut_low_p 0 5f
clow_n pmut_low_n 0 5f

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 800n 0 0.5n
wrdata boot.txt v(boot_chg) v(pmutp) v(@gate_p@) v(pmutn) v(@gate_n@)
.endc
.end
