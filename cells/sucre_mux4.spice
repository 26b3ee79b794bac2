* SUCRE four-to-one PMUT multiplexer: four switch cores on one pulser pair and one front-end pair
.subckt sucre_mux4 txp txn pmut0p pmut0n pmut1p pmut1n pmut2p pmut2n pmut3p pmut3n rxp rxn
+ shunt_on0 rx_on0 well_rx0 boot_dis0 boot_chg0 shunt_on1 rx_on1 well_rx1 boot_dis1 boot_chg1
+ shunt_on2 rx_on2 well_rx2 boot_dis2 boot_chg2 shunt_on3 rx_on3 well_rx3 boot_dis3 boot_chg3
+ pmut_low_p0 pmut_low_n0 pmut_low_p1 pmut_low_n1 pmut_low_p2 pmut_low_n2 pmut_low_p3 pmut_low_n3
+ vdd18 vdd5 vss

* switch cores, in a row at a 190 um pitch, core 0 next to the pads
xcore0 tx0p tx0n pmut0p pmut0n rx0p rx0n shunt_on0 rx_on0 well_rx0 boot_dis0 boot_chg0
+ pmut_low_p0 pmut_low_n0 vdd18 vdd5 vss sucre_core
xcore1 tx1p tx1n pmut1p pmut1n rx1p rx1n shunt_on1 rx_on1 well_rx1 boot_dis1 boot_chg1
+ pmut_low_p1 pmut_low_n1 vdd18 vdd5 vss sucre_core
xcore2 tx2p tx2n pmut2p pmut2n rx2p rx2n shunt_on2 rx_on2 well_rx2 boot_dis2 boot_chg2
+ pmut_low_p2 pmut_low_n2 vdd18 vdd5 vss sucre_core
xcore3 tx3p tx3n pmut3p pmut3n rx3p rx3n shunt_on3 rx_on3 well_rx3 boot_dis3 boot_chg3
+ pmut_low_p3 pmut_low_n3 vdd18 vdd5 vss sucre_core

* Estimated bus wiring until the top is drawn. Each bus line runs along the row from the pads
* past the four cores, one 190 um segment a core: the TX bus on met4, 3 um wide (3 ohm, 25 fF a
* segment), above the cores' TX edge, and the RX bus on met3, 2 um wide (4.5 ohm, 20 fF a
* segment), along their RX edge, so the two buses never run side by side.
rbus_txp0 txp tx0p 3
rbus_txp1 tx0p tx1p 3
rbus_txp2 tx1p tx2p 3
rbus_txp3 tx2p tx3p 3
cbus_txp0 tx0p vss 25f
cbus_txp1 tx1p vss 25f
cbus_txp2 tx2p vss 25f
cbus_txp3 tx3p vss 25f
rbus_txn0 txn tx0n 3
rbus_txn1 tx0n tx1n 3
rbus_txn2 tx1n tx2n 3
rbus_txn3 tx2n tx3n 3
cbus_txn0 tx0n vss 25f
cbus_txn1 tx1n vss 25f
cbus_txn2 tx2n vss 25f
cbus_txn3 tx3n vss 25f

rbus_rxp0 rxp rx0p 4.5
rbus_rxp1 rx0p rx1p 4.5
rbus_rxp2 rx1p rx2p 4.5
rbus_rxp3 rx2p rx3p 4.5
cbus_rxp0 rx0p vss 20f
cbus_rxp1 rx1p vss 20f
cbus_rxp2 rx2p vss 20f
cbus_rxp3 rx3p vss 20f
rbus_rxn0 rxn rx0n 4.5
rbus_rxn1 rx0n rx1n 4.5
rbus_rxn2 rx1n rx2n 4.5
rbus_rxn3 rx2n rx3n 4.5
cbus_rxn0 rx0n vss 20f
cbus_rxn1 rx1n vss 20f
cbus_rxn2 rx2n vss 20f
cbus_rxn3 rx3n vss 20f

* Each PMUT pair leaves its core across the RX bus on met2, 3 um wide, so each PMUT net
* crosses both RX lines: about 1 fF at each crossing.
cx_pmut0p_rxp pmut0p rx0p 1f
cx_pmut0p_rxn pmut0p rx0n 1f
cx_pmut0n_rxp pmut0n rx0p 1f
cx_pmut0n_rxn pmut0n rx0n 1f
cx_pmut1p_rxp pmut1p rx1p 1f
cx_pmut1p_rxn pmut1p rx1n 1f
cx_pmut1n_rxp pmut1n rx1p 1f
cx_pmut1n_rxn pmut1n rx1n 1f
cx_pmut2p_rxp pmut2p rx2p 1f
cx_pmut2p_rxn pmut2p rx2n 1f
cx_pmut2n_rxp pmut2n rx2p 1f
cx_pmut2n_rxn pmut2n rx2n 1f
cx_pmut3p_rxp pmut3p rx3p 1f
cx_pmut3p_rxn pmut3p rx3n 1f
cx_pmut3n_rxp pmut3n rx3p 1f
cx_pmut3n_rxn pmut3n rx3n 1f

.ends sucre_mux4
