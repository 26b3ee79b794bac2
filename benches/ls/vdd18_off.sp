* SUCRE level shifters held against their keepers, then vdd18 switched off with vdd5 up
.param vdd=1.8 vdd5=5
vdd18 vdd18 0 pwl(0 0 1u {vdd} 20u {vdd} 30u 0)
vdd5 vdd5 0 pwl(0 0 2u 0 12u {vdd5})
vss vss 0 0
vin_true in_true 0 0
vin_chg in_chg 0 pwl(0 0 1u {vdd} 20u {vdd} 30u 0)
xtrue in_true out_true out_b_true slow_true high_true low_true vdd18 vdd5 vss sucre_ls
xkeep_true low_true high_true vss sucre_keep
xchg in_chg out_chg out_b_chg slow_chg low_chg high_chg vdd18 vdd5 vss sucre_ls
xkeep_chg low_chg high_chg vss sucre_keep
.control
set wr_singlescale
set wr_vecnames
tran 1n 60u 0 20n
wrdata keeper_state.txt v(low_true) v(high_true) v(low_chg) v(high_chg) v(vdd5) i(vdd5) i(vdd18)
.endc
.end
