* Echo, front ends, linear replica and solver settings of the receive linearity benches
.param amp_vpp=0.1 freq=1meg periods=4 step_limit=2n

* The front end's 100 kohm against about 24.5 pF settles with 2.4 us, so we record after ten time
* constants, on top of the phase start below.
.param settle=24u
.param run_end='settle + periods / freq'

* Each side starts at the phase that the front end's high-pass leads by in steady state, so that
* the decaying term starts near zero. The pin and RX nodes hold 4.52 pF with the front end's 2 pF
* (small-signal, extracted core at tt).
.param c_echo=20p c_nodes=4.52p
.param lead_deg='atan(1 / (2 * 3.14159265358979 * freq * 100k * (c_echo + c_nodes))) * 180 / 3.14159265358979'

* echo, amp_vpp differential: each electrode a sine behind its own 20 pF, the sides in opposite phase
vecho_p echo_p 0 sin(0 {amp_vpp / 4} {freq} 0 0 {-lead_deg})
vecho_n echo_n 0 sin(0 {amp_vpp / 4} {freq} 0 0 {180 - lead_deg})
cecho_p echo_p pmutp {c_echo}
cecho_n echo_n pmutn {c_echo}
xfront_p rxp vss front_end
xfront_n rxn vss front_end

* Linear replica of both sides, which sets the floor: the same sources and front ends through
* the on-resistance (rx_ron at tt) and the pin's and RX node's own capacitances (small-signal,
* extracted core at tt).
.param r_on=19.7 c_pin=2.33p c_rx=0.19p
vlin_echo_p lin_echo_p 0 sin(0 {amp_vpp / 4} {freq} 0 0 {-lead_deg})
vlin_echo_n lin_echo_n 0 sin(0 {amp_vpp / 4} {freq} 0 0 {180 - lead_deg})
clin_echo_p lin_echo_p lin_pmutp {c_echo}
clin_echo_n lin_echo_n lin_pmutn {c_echo}
clin_pin_p lin_pmutp 0 {c_pin}
clin_pin_n lin_pmutn 0 {c_pin}
rlin_on_p lin_pmutp lin_rxp {r_on}
rlin_on_n lin_pmutn lin_rxn {r_on}
clin_rx_p lin_rxp 0 {c_rx}
clin_rx_n lin_rxn 0 {c_rx}
xlin_front_p lin_rxp vss front_end
xlin_front_n lin_rxn vss front_end

* The harmonics sit 100 to 160 dB under a 20 mV fundamental, down to picovolts, so the
* tolerances are tight. The 2 ns step limit is a hundredth of the fifth harmonic's period.
.options reltol=1e-6 vntol=1n abstol=1p
.csparam settle={settle}
.csparam run_end={run_end}
.csparam step_limit={step_limit}
.csparam freq={freq}
.csparam amp_vpp={amp_vpp}
