* SUCRE level shifter with its keeper, output high at power-up: delay and edges of one input pulse
.param vdd=1.8 vdd5=5
vdd18 vdd18 0 {vdd}
vdd5 vdd5 0 {vdd5}
vss vss 0 0

* input from a kit buffer, as the sequencer drives the core
vsource source 0 pwl(0 0 100n 0 100.3n {vdd} 400n {vdd} 400.3n 0)
xbuf source vss vss vdd18 vdd18 in sky130_fd_sc_hd__buf_2

xdut in out out_b out_slow latch latch_b vdd18 vdd5 vss sucre_ls
xkeep latch_b latch vss sucre_keep
cout out 0 1p
cout_b out_b 0 1p
cslow out_slow 0 2p

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 800n 0 0.1n
wrdata shifter_edges.txt v(in) v(out) v(out_b) v(out_slow) v(latch) v(latch_b)
.endc
.end
