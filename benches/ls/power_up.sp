* SUCRE level shifters with their keepers from 0 V: one of each polarity, inputs at their count 1 levels
* first18=0: vdd18 stays at 0 V. first18=1: vdd18 and the inputs are up before vdd5 ramps.
.param vdd=1.8 vdd5=5 ramp=10u first18=0
vdd18 vdd18 0 pwl(0 0 1u {vdd*first18})
vdd5 vdd5 0 pwl(0 0 2u 0 {2u+ramp} {vdd5})
vss vss 0 0

* inputs at their count 1 levels
vin_true in_true 0 pwl(0 0 1u {vdd*first18})
vin_chg in_chg 0 0

xtrue in_true out_true out_b_true slow_true high_true low_true vdd18 vdd5 vss sucre_ls
xkeep_true low_true high_true vss sucre_keep
xchg in_chg out_chg out_b_chg slow_chg low_chg high_chg vdd18 vdd5 vss sucre_ls
xkeep_chg low_chg high_chg vss sucre_keep
cout_true out_true 0 1p
cout_chg out_chg 0 1p

.control
set wr_singlescale
set wr_vecnames
tran 1n 110u 0 20n
wrdata keeper_state.txt v(low_true) v(high_true) v(low_chg) v(high_chg) v(out_true) v(out_chg) v(vdd5) i(vdd5) i(vdd18)
.endc
.end
