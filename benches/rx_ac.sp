* SUCRE rx_ac: echo loss, common-mode and supply rejection of the receive path at 1 MHz
.param vdd=1.8 vdd5=5

vdd18 vdd18 0 dc {vdd} ac 0
vdd5 vdd5 0 dc {vdd5} ac 0
vss vss 0 0

* receive state throughout, through kit buffers
.include benches/rx_hold.spice
.include cells/sucre_core.spice

* echo sources behind the PMUT's 20 pF
vecho_p echo_p 0 dc 0 ac 0
vecho_n echo_n 0 dc 0 ac 0
cpmut_p echo_p pmutp 20p
cpmut_n echo_n pmutn 20p
xfront_p rxp vss front_end
xfront_n rxn vss front_end
.include benches/board.spice

* reference: the PMUT straight into a front end
vecho_ref echo_ref 0 dc 0 ac 1
cpmut_ref echo_ref rx_ref 20p
xfront_ref rx_ref vss front_end

* on-resistance test currents, each looped across its series switch
itest_p rxp pmutp dc 0 ac 0
itest_n rxn pmutn dc 0 ac 0

.control
* Write 15 digits, so the two sides' difference in the common-mode run can be read from the files.
set numdgt=15
set wr_singlescale
set wr_vecnames
let faults = 0

* receive state at the operating point
* A let whose node is missing keeps the old value, so each starts from an impossible level.
op
let supply5 = v(vdd5)
foreach node rx_gate well_gate rx_latch shunt_latch_b well_latch dis_latch chg_latch_b
  let level = -1e9
  let level = v(xdut.$node)
  if abs(level - supply5) > 0.1
    echo "rx_ac: $node at $&level V, expected at vdd5"
    let faults = faults + 1
  end
end
foreach node shunt_gate rx_gate_b rx_latch_b shunt_latch well_latch_b dis_latch_b chg_latch
  let level = -1e9
  let level = v(xdut.$node)
  if abs(level) > 0.1
    echo "rx_ac: $node at $&level V, expected at 0 V"
    let faults = faults + 1
  end
end
let level = -1e9
let level = max(abs(v(xdut.xtx_p.g)), abs(v(xdut.xtx_n.g)))
if level > 0.1
  echo "rx_ac: a bootstrap gate at $&level V, expected at 0 V"
  let faults = faults + 1
end

* differential echo
alter vecho_p acmag=0.5
alter vecho_n acmag=0.5
alter vecho_n acphase=180
ac lin 5 1meg 5meg
set plot_dd = $curplot
let gain = (v(rxp) - v(rxn)) / (v(echo_p) - v(echo_n))
wrdata rx_ac_dd.txt v(rxp) v(rxn) v(pmutp) v(pmutn) v(rx_ref)

* common-mode echo
alter vecho_n acmag=1
alter vecho_n acphase=0
alter vecho_p acmag=1
ac lin 5 1meg 5meg
set plot_cm = $curplot
let gain = (v(rxp) - v(rxn)) / v(echo_p)
wrdata rx_ac_cm.txt v(rxp) v(rxn) v(pmutp) v(pmutn)

* each side alone, against the reference
alter vecho_n acmag=0
ac lin 5 1meg 5meg
set plot_p = $curplot
let loss = mag(v(rx_ref) / v(echo_ref)) / mag(v(rxp) / v(echo_p))
alter vecho_p acmag=0
alter vecho_n acmag=1
ac lin 5 1meg 5meg
set plot_n = $curplot
let loss = mag(v(rx_ref) / v(echo_ref)) / mag(v(rxn) / v(echo_n))

* supplies
alter vecho_n acmag=0
alter vdd5 acmag=1
ac lin 5 1meg 5meg
set plot_vdd5 = $curplot
let gain = (v(rxp) - v(rxn)) / v(vdd5)
let gain_p = v(rxp) / v(vdd5)
let gain_n = v(rxn) / v(vdd5)
wrdata rx_ac_vdd5.txt v(rxp) v(rxn) v(xdut.rx_gate)
alter vdd5 acmag=0
alter vdd18 acmag=1
ac lin 5 1meg 5meg
set plot_vdd18 = $curplot
let gain = (v(rxp) - v(rxn)) / v(vdd18)

* on-resistance, the real part of the drop per ampere at 1 kHz
* There the PMUT's 20 pF (8 Mohm) carries a few parts per million of the test current.
alter vdd18 acmag=0
alter itest_p acmag=1
alter itest_n acmag=1
ac lin 1 1k 1k
set plot_ron = $curplot
let ron_p_ohm = real(v(pmutp) - v(rxp))
let ron_n_ohm = real(v(pmutn) - v(rxn))
let ron_mismatch_ohm = ron_n_ohm - ron_p_ohm

* every sweep on its frequencies
foreach plot $plot_dd $plot_cm $plot_p $plot_n $plot_vdd5 $plot_vdd18
  let points = length({$plot}.frequency)
  let first = {$plot}.frequency[0]
  let last = {$plot}.frequency[points - 1]
  if (points <> 5) | (abs(first - 1e6) > 1) | (abs(last - 5e6) > 1)
    echo "rx_ac: $plot has the wrong frequencies"
    let faults = faults + 1
  end
end
let first = {$plot_ron}.frequency
if abs(first - 1e3) > 1e-3
  echo "rx_ac: $plot_ron has the wrong frequency"
  let faults = faults + 1
end

* Figures at index 0 (1 MHz) and 4 (5 MHz). None is printed off the receive state.
let echo_loss_p_db = db({$plot_p}.loss[0])
let echo_loss_n_db = db({$plot_n}.loss[0])
let echo_loss_db = max(echo_loss_p_db, echo_loss_n_db)
let cmrr_db = db({$plot_dd}.gain[0] / {$plot_cm}.gain[0])
let cmrr_5mhz_db = db({$plot_dd}.gain[4] / {$plot_cm}.gain[4])
let diff_gain_db = db({$plot_dd}.gain[0])
* The supply figures are gains to the RX outputs in dB below 0 dB, not referred to the echo.
let vdd5_rejection_db = -db({$plot_vdd5}.gain[0])
let vdd5_rxp_rejection_db = -db({$plot_vdd5}.gain_p[0])
let vdd5_rxn_rejection_db = -db({$plot_vdd5}.gain_n[0])
let vdd18_rejection_db = -db({$plot_vdd18}.gain[0])
let rx_state_faults = faults
print rx_state_faults
if faults = 0
  print echo_loss_db echo_loss_p_db echo_loss_n_db diff_gain_db
  print cmrr_db cmrr_5mhz_db
  print vdd5_rejection_db vdd5_rxp_rejection_db vdd5_rxn_rejection_db vdd18_rejection_db
  print ron_p_ohm ron_n_ohm ron_mismatch_ohm
end
.endc
.end
