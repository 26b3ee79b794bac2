* SUCRE level shifters with their keepers in receive: the shunt shifter held against its keeper, chg low
.param vdd=1.8 vdd5=5
vdd18 vdd18 0 pwl(0 0 1u {vdd})
vdd5 vdd5 0 pwl(0 0 2u 0 12u {vdd5})
vss vss 0 0
vin_shunt in_shunt 0 0
vin_chg in_chg 0 0
xshunt in_shunt out_shunt out_b_shunt slow_shunt low_shunt high_shunt vdd18 vdd5 vss sucre_ls
xkeep_shunt high_shunt low_shunt vss sucre_keep
xchg in_chg out_chg out_b_chg slow_chg low_chg high_chg vdd18 vdd5 vss sucre_ls
xkeep_chg low_chg high_chg vss sucre_keep
cout_shunt out_shunt 0 1p
cout_chg out_chg 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 1n 40u 0 20n
wrdata keeper_state.txt v(low_shunt) v(high_shunt) v(low_chg) v(high_chg) v(vdd5) i(vdd5) i(vdd18)
.endc
.end
