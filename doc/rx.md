# Receive path

In receive, the series switch MR joins each PMUT pin to its front-end input with about 20 Ω, and
the shunt MS is off. The echo reaches the front end through a capacitive divider: the PMUT's own
20 pF drives everything on the pin and the RX node, about 4.6 pF at tt (the front end's 2 pF,
CB's 1.9 pF to the grounded G, and the junctions, gates and wiring of the extracted core). At
1 MHz MR's 20 Ω is a few thousandths of the divider's impedance, so the switch itself barely
shows. What a front-end designer sees is set by the divider instead: its ratio sets the echo
loss, the voltage dependence of its junction and gate capacitances sets the distortion, and the
difference between the two sides' dividers sets the common-mode rejection. vdd5, the pulser's
rail, reaches the RX nodes through MR's gate, which sits at vdd5 in receive.

Two benches measure these on the extracted core in receive, held there by kit buffers as in
rx_ron: rx_linearity (`benches/rx_linearity.sp`, a transient) and rx_ac (`benches/rx_ac.sp`, AC
analysis). Both drive each PMUT pin from a source behind 20 pF, the electrode as a receiver, into
the front-end model (2 pF, 100 kΩ to 0.9 V).

## Figures

The rows are the project's own, in `signoff/sucre.toml`. Levels under the fundamental and
rejections are printed as positive decibels, so a slip of sign cannot pass a row.

| Row | Figure | Limit | Worst | Where |
|---|---|---|---|---|
| rx_thd | rx_linearity.thd_db | at least 100 dB under, tt, 3 samples | 156.05 dB | tt sample 2 |
| rx_echo_loss | rx_ac.echo_loss_db | at most 1.5 dB, 3 corners, 3 samples | 1.03 dB | ss_cold |
| rx_cmrr | rx_ac.cmrr_db | at least 80 dB, 3 corners, 3 samples | 87.4 dB | ss_cold sample 3 |
| rx_vdd5_rejection | rx_ac.vdd5_rejection_db | at least 80 dB, 3 corners, 3 samples | 128.3 dB | ss_cold sample 3 |

These come from the clean-clone `.ci/run` of commit ed3d138 (`make check`), which gave the same
figures to the last printed digit as the benches' first runs at 2539c0f and 4ad11d2 that the
sections below quote.

Printed beside them: one side's HD2 (rx_linearity.hd2_side_db, 106.8 dB under at tt), the
rejection at 5 MHz (within 0.9 dB of that at 1 MHz), vdd5 to one RX pin (41.8 to 42.3 dB) and
vdd18 to the differential output (at least 132.5 dB). For comparison, the reference paper ("A
High-Voltage Differential SPDT T/R Switch for Ultrasound Systems") gives a THD of -88.6 dBc at
100 mVpp and 1 MHz for its switch (Section III-B, Fig. 12) and a CMRR of 57 dB (Section III-E,
Fig. 13).

## Linearity bench

Each side's source is a 1 MHz sine, 50 mVpp on each side in opposite phase (100 mVpp
differential, the deck parameter amp_vpp). The front end's 100 kΩ against about 24.5 pF is a
66 kHz high-pass with a 2.4 us time constant, so a sine switched on at zero leaves a decaying
term about 24 dB under the signal, which leaks into every harmonic bin. We start each sine at
the phase that the high-pass leads by in steady state (3.7°, from the tt capacitances), so the
term starts near zero, and then let 24 us (ten time constants) pass before a record of four
periods. Without the phase start and with half the settling the floor was 96 dB under the
fundamental.

The same deck carries a linear replica of both sides on nodes of its own (19.7 Ω, 2.33 pF on
the pin and 0.19 pF on the RX node, with the same sources and front ends) in the same transient,
so it shares the solver's steps, tolerances (reltol 1e-6, vntol 1 nV, a 2 ns step limit) and the
15 written digits. Its THD is the bench's floor. With ngspice's default 8 written digits the
levels alone made a floor near 180 dB.

`tools/measure.py rx_linearity` takes the last whole number of periods, resamples them with a
cubic spline onto 256 points a period, and reads the harmonics from one FFT. It prints THD (to
the fifth harmonic), HD2 and HD3 of rxp - rxn, HD2 of each side, the floor and the signal. If the
THD does not lie 10 dB or more under the floor, thd_db is given as the floor less 10 dB and
floor_limited as 1, so a poor floor drags the row's own figure down. A run whose core
fundamental differs from the replica's by more than 1 dB is refused, since the switch is then
not in receive. `tests/test_rx_linearity.py` holds its known-answer tests.

## Linearity results

At tt with 3 mismatch samples the THD of the differential output is 156.05 to 156.27 dB under
the fundamental, almost all of it HD3 (156.26 dB). One side's HD2 is 106.8 dB under, and on the
differential output it cancels to 169 to 192 dB, as far as the two sides' mismatch allows. The
floor lies at 211 dB, so floor_limited is 0. A run takes about 47 s. Each side swings
40.7 mVpp at the PMUT pin and at the RX pin, and the drop across the switch is 6.8 uV peak.

![THD against amplitude](rx_thd.png)

`make rx-sweep` runs the bench at 10 mVpp to 1 Vpp differential at tt, ss_cold and ff_hot
without mismatch, with 48 us of settling (the phase start fits the tt capacitances only), and
`make plots` draws the curve above from it. The run behind the picture is that of 2539c0f (12
minutes, two runs at a time).

| Amplitude (differential) | THD at tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 mVpp | 187.8 dB | 192.9 dB | 160.7 dB |
| 31.6 mVpp | 179.1 dB | 176.5 dB | 174.9 dB |
| 100 mVpp | 156.3 dB | 156.2 dB | 156.9 dB |
| 316 mVpp | 136.3 dB | 136.2 dB | 136.4 dB |
| 1 Vpp | 116.4 dB | 116.4 dB | 116.3 dB |

HD3 grows at 40 dB a decade and one side's HD2 at 20 dB a decade, as a weakly nonlinear
divider should, and the floor stays 233 to 280 dB under. At 1 Vpp one side's HD2 is 86.9 dB
under. The ff_hot point at 10 mVpp does not follow the others: its HD3 stays at about 33 pV
whatever the settling time, and the replica does not show it. We have not found its cause, and
it lies 60 dB beyond the row.

The distortion is set by the divider's capacitances, not by the switch. The behavioural model,
whose only nonlinearity is MR's conductance law g = g0 - h v, gives an HD3 of 177.8 dB under on
the same echo, and eq. 9 of the reference paper (Section III-B) with the fitted g0 and h gives
178.8 dB, both about 22 dB under the extracted core (`make model-linearity`, see

## Small-signal bench

The core is held in receive by kit buffers as in rx_ron, with the pulser pins on 50 Ω to ground.
Each PMUT pin is driven by a source behind 20 pF and each RX pin is loaded by the front-end model
(2 pF, 100 kΩ to 0.9 V). A reference network in the same deck drives a lone front end through 20
pF. One deck makes seven AC runs by altering the sources' AC magnitudes. Six of them sweep 1 to 5
MHz (a differential echo, a common-mode echo, each side alone, vdd5, vdd18). The seventh loops a
test current across each series switch at 1 kHz and takes the real part of the drop as the
on-resistance, so every mismatch sample gives its rejection and its on-resistance mismatch
together.

Before any figure is printed the deck checks the operating point. The series gate, the well gate
and five latch nodes must sit within 0.1 V of vdd5, and the shunt gate, both bootstrap gates and
the other latch nodes within 0.1 V of ground. A wrong or metastable state prints only
rx_state_faults, so every row fails as not measured. The figures are plain vector arithmetic on
the AC results, with no .meas.

| Figure | Definition, at 1 MHz unless named | Row |
|---|---|---|
| echo_loss_db | gain of the lone front end's reference over the gain from the source to the RX pin, worse side | at most 1.5 dB |
| cmrr_db, cmrr_5mhz_db | differential gain (per volt of differential echo) over common-mode-to-differential gain | at least 80 dB |
| vdd5_rejection_db | gain from vdd5 to the differential RX output, in dB below 0 dB | at least 80 dB |
| vdd5_rxp_rejection_db, vdd5_rxn_rejection_db, vdd18_rejection_db | the same from vdd5 to one RX pin, and from vdd18 to the differential output | printed |
| ron_p_ohm, ron_n_ohm, ron_mismatch_ohm | on-resistance of each side and N minus P | printed |

The supply figures are gains, not referred to the echo. Referred to the echo they would be 1.8 dB
lower, the differential gain being -1.8 dB at tt.

## Small-signal results

| Run | Command | Echo loss (dB) | CMRR (dB) | vdd5 (dB) | vdd5 to one side (dB) | vdd18 (dB) |
|---|---|---|---|---|---|---|
| nominal | `signoff sim signoff/sucre.toml rx_ac --corner tt,ss_cold,ff_hot -j 2 --samples 0 --out build/sim_ac_nominal` | 0.85 to 1.03 | 159.4 to 159.6 | 201.2 to 201.8 | 41.8 to 42.3 | 175.7 to 175.9 |
| 3 samples at 3 corners | `signoff sim signoff/sucre.toml rx_ac --corner tt,ss_cold,ff_hot -j 2 --out build/sim_ac` | 0.85 to 1.03 | 87.4 to 111.1 | 128.3 to 147.0 | 41.8 to 42.3 | 132.5 to 146.7 |
| 30 samples at tt | `signoff sim signoff/sucre.toml rx_ac --corner tt -j 2 --samples 30 --out build/sim_ac_tt30` | 0.94 | 87.4 to 117.5 | 129.1 to 162.1 | 42.0 | 130.5 to 176.8 |

The echo loss is highest at ss_cold (1.03 dB), where the kit's capacitances are high. A run of 10
samples at tt (`--samples 10 --out build/sim_ac_tt10`) gives exactly the first 10 samples of the
30, because a sample's seed is its number, and for the same reason a sample number draws the same
mismatch draw at every corner. Each run took 7 to 40 s.

On the nominal extracted core the two sides cancel to 159.5 dB. The same deck on the schematics
(`--schematic --samples 0`) gives 253 dB, so the 159.5 dB is the drawn core's own asymmetry and
lies far above what mismatch leaves. Over the 30 samples the median rejection is 98.8 dB and the
worst 87.4 dB (sample 5). The rejection is flat from 1 to 5 MHz, within 0.9 dB in every sample.

vdd5 reaches the RX pins through MR's gate, which follows vdd5 through its level shifter's output
stage (0.997 at 1 MHz). On one side it arrives 42 dB down. Against the 24.6 pF of the pin and RX
nodes (the PMUT's 20 pF included, since its far end is at AC ground) that means about 0.19 pF of
MR's gate-channel capacitance. 10 mV of ripple then puts about 80 uV on a single-ended front end.
The two sides cancel to 128 dB or more on the differential output.

## Comparison with the on-resistance model

The reference paper ("A High-Voltage Differential SPDT T/R Switch for Ultrasound Systems", Section
III-E, eq. 25) models each side as its on-resistance into C_out and takes the on-resistance
mismatch ΔR_on as the only difference between the sides. With the source behind the PMUT's
capacitance the same first-order form holds with C_out replaced by the series combination of the
20 pF and the 2 pF, 1.82 pF (both sides' inputs are scaled by the same divider). The paper's
differential input is half the difference of the two inputs, so its CMRR is 6.02 dB above the
bench's convention, and the table gives eq. 25 in the bench's convention.

`python3 tools/rx_cmrr.py build/sim_ac_nominal build/sim_ac build/sim_ac_tt30` prints the table
below from the run folders. For each sample it evaluates eq. 25 from that sample's ron_p_ohm and
ron_mismatch_ohm. It also splits the common-mode-to-differential output of the common-mode run
into the difference of the PMUT pins and the difference across the series switches, and turns the
pin voltages into each side's load admittance. The last column is the rejection that the
difference of the two loads' capacitances gives alone, 20 log((20 pF + C_load) / |ΔC|).

The measured rejection lies 15 to 54 dB below eq. 25, and unlike eq. 25 (which falls 14 dB from 1
to 5 MHz) it does not fall with frequency. The common-mode error appears as a difference of the
PMUT pins. The difference across the series switches is at most 13 % of it, and below 1 % in 19 of
the 30 samples at tt. The capacitance difference alone reproduces every measured figure within 0.8
dB. So the rejection is set by the difference of the two sides' capacitances, not by their
on-resistance.

The capacitance difference is 0.47 fF rms over the 30 samples. Most of it is the kit's area
mismatch of CB's MIM capacitors. Each side has four 15.5 µm squares of about 0.48 pF, and the
kit's coefficient (sw_mm_cmim = 4.7e-3, over the square root of the area in µm²) gives 0.030 %
each, so 0.41 fF rms for the difference of the two sides. As a check outside the bench, the run
decks of samples 1, 2, 4, 5 and 7 were copied from build/sim_ac_tt30 with `.param sw_mm_cmim=0`
inserted before the cells and run with `ngspice -b run.sp`. Note that this draws a different
mismatch for the other devices. Without the MIM mismatch the rejection rises to between 126 and
151 dB and falls with frequency. It comes within 5 dB of eq. 25 at 1 MHz, except in sample 2 (12
dB below), whose on-resistance mismatch is small enough for the MOSFETs' own capacitance mismatch
to show.

| Sample | Ron N - P (mΩ) | CMRR, 1 MHz (dB) | eq. 25, 1 MHz (dB) | CMRR, 5 MHz (dB) | eq. 25, 5 MHz (dB) |
|---|---|---|---|---|---|
| 1 | -6.15 | 133.4 | 137.0 | 126.8 | 123.1 |
| 2 | -2.68 | 132.2 | 144.3 | 131.4 | 130.3 |
| 4 | -12.64 | 126.5 | 130.8 | 120.8 | 116.8 |
| 5 | +10.50 | 134.2 | 132.4 | 123.7 | 118.4 |
| 7 | +1.88 | 150.5 | 147.3 | 136.4 | 133.3 |

The 80 dB row allows a capacitance difference of 2.5 fF, about five times the rms of the samples.
A board whose two PMUT electrodes differ by more than that sets the rejection instead, for example
about 74 dB for 5 fF.

## Per-sample figures

Printed by `python3 tools/rx_cmrr.py build/sim_ac_nominal build/sim_ac build/sim_ac_tt30`. "Across
the switches" is the part of the common-mode-to-differential output that appears across the series
switches, and "load P - N" the difference of the two sides' load admittances seen from the PMUT at
1 MHz.

| Run | Corner | Sample | Ron P (ohm) | Ron N - P (mohm) | CMRR 1 MHz (dB) | eq. 25, 1 MHz (dB) | CMRR 5 MHz (dB) | eq. 25, 5 MHz (dB) | across the switches (%) | load P - N (aF) | load P - N (nS) | from the capacitance alone (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| build/sim_ac_nominal | ff_hot | nominal | 21.210 | +7.14e-07 | 159.4 | 275.8 | 159.4 | 261.8 | 0.036 | -0.26 | -2.55e-06 | 159.4 |
| build/sim_ac_nominal | ss_cold | nominal | 20.229 | +1.12e-06 | 159.6 | 271.9 | 159.6 | 257.9 | 0.034 | -0.26 | +1.72e-06 | 159.6 |
| build/sim_ac_nominal | tt | nominal | 19.678 | +2.88e-07 | 159.5 | 283.6 | 159.5 | 269.7 | 0.033 | -0.26 | -2.88e-06 | 159.5 |
| build/sim_ac | ff_hot | 1 | 21.207 | -6.65 | 111.1 | 136.4 | 111.0 | 122.4 | 4 | +66.2 | +0.0465 | 111.3 |
| build/sim_ac | ff_hot | 2 | 21.206 | +9.69 | 102.0 | 133.1 | 101.9 | 119.1 | 2 | -192 | +0.033 | 102.1 |
| build/sim_ac | ff_hot | 3 | 21.201 | +13.2 | 89.3 | 130.4 | 89.3 | 116.4 | 0.62 | -827 | -0.00382 | 89.3 |
| build/sim_ac | ss_cold | 1 | 20.225 | -8 | 109.2 | 134.8 | 109.0 | 120.8 | 3.9 | +84.3 | +0.000413 | 109.4 |
| build/sim_ac | ss_cold | 2 | 20.224 | +11.6 | 100.0 | 131.5 | 100.0 | 117.6 | 1.9 | -244 | -0.0033 | 100.1 |
| build/sim_ac | ss_cold | 3 | 20.219 | +15.8 | 87.4 | 128.8 | 87.4 | 114.9 | 0.6 | -1.05e+03 | -0.0104 | 87.5 |
| build/sim_ac | tt | 1 | 19.675 | -6.75 | 110.1 | 136.2 | 110.0 | 122.3 | 3.7 | +74.9 | +0.00126 | 110.3 |
| build/sim_ac | tt | 2 | 19.674 | +9.78 | 101.0 | 133.0 | 100.9 | 119.0 | 1.8 | -217 | -0.0021 | 101.1 |
| build/sim_ac | tt | 3 | 19.669 | +13.3 | 88.4 | 130.3 | 88.3 | 116.3 | 0.56 | -935 | -0.00848 | 88.4 |
| build/sim_ac_tt30 | tt | 1 | 19.675 | -6.75 | 110.1 | 136.2 | 110.0 | 122.3 | 3.7 | +74.9 | +0.00126 | 110.3 |
| build/sim_ac_tt30 | tt | 2 | 19.674 | +9.78 | 101.0 | 133.0 | 100.9 | 119.0 | 1.8 | -217 | -0.0021 | 101.1 |
| build/sim_ac_tt30 | tt | 3 | 19.669 | +13.3 | 88.4 | 130.3 | 88.3 | 116.3 | 0.56 | -935 | -0.00848 | 88.4 |
| build/sim_ac_tt30 | tt | 4 | 19.677 | -2.36 | 98.8 | 145.3 | 98.8 | 131.4 | 0.39 | -282 | -0.00269 | 98.8 |
| build/sim_ac_tt30 | tt | 5 | 19.671 | -3.76 | 87.4 | 141.3 | 87.4 | 127.3 | 0.12 | +1.05e+03 | +0.0093 | 87.4 |
| build/sim_ac_tt30 | tt | 6 | 19.677 | -13.5 | 102.1 | 130.2 | 102.0 | 116.2 | 2.9 | +190 | +0.00205 | 102.2 |
| build/sim_ac_tt30 | tt | 7 | 19.679 | +4.88 | 88.7 | 139.1 | 88.7 | 125.1 | 0.26 | +902 | +0.0077 | 88.7 |
| build/sim_ac_tt30 | tt | 8 | 19.690 | -11.8 | 116.3 | 131.4 | 115.4 | 117.4 | 13 | +34.2 | +1.4e-05 | 117.1 |
| build/sim_ac_tt30 | tt | 9 | 19.683 | -0.981 | 103.7 | 153.0 | 103.6 | 139.0 | 0.29 | -161 | -0.00137 | 103.6 |
| build/sim_ac_tt30 | tt | 10 | 19.679 | +5.39 | 96.3 | 138.2 | 96.3 | 124.2 | 0.63 | +377 | +0.00325 | 96.3 |
| build/sim_ac_tt30 | tt | 11 | 19.667 | +5.58 | 92.7 | 137.9 | 92.7 | 123.9 | 0.45 | +569 | +0.00312 | 92.7 |
| build/sim_ac_tt30 | tt | 12 | 19.678 | +6.05 | 103.3 | 137.2 | 103.2 | 123.2 | 1.5 | +171 | +0.00145 | 103.2 |
| build/sim_ac_tt30 | tt | 13 | 19.677 | +10.8 | 91.7 | 132.2 | 91.7 | 118.2 | 0.74 | +642 | +0.00439 | 91.6 |
| build/sim_ac_tt30 | tt | 14 | 19.671 | +5.46 | 97.8 | 138.1 | 97.8 | 124.1 | 0.69 | -315 | -0.00185 | 97.8 |
| build/sim_ac_tt30 | tt | 15 | 19.682 | -4.61 | 99.4 | 139.5 | 99.4 | 125.6 | 0.7 | +262 | +0.00174 | 99.4 |
| build/sim_ac_tt30 | tt | 16 | 19.687 | -5.45 | 117.5 | 138.1 | 117.3 | 124.1 | 7 | -34.3 | +0.00278 | 117.1 |
| build/sim_ac_tt30 | tt | 17 | 19.673 | +5.31 | 102.1 | 138.3 | 102.1 | 124.3 | 1.1 | -191 | -0.00186 | 102.2 |
| build/sim_ac_tt30 | tt | 18 | 19.678 | +6.74 | 98.9 | 136.3 | 98.9 | 122.3 | 0.98 | -278 | -0.00483 | 98.9 |
| build/sim_ac_tt30 | tt | 19 | 19.677 | -5.51 | 92.7 | 138.0 | 92.7 | 124.0 | 0.37 | +567 | +0.004 | 92.7 |
| build/sim_ac_tt30 | tt | 20 | 19.672 | -0.968 | 99.7 | 153.1 | 99.7 | 139.1 | 0.13 | +253 | +0.00265 | 99.7 |
| build/sim_ac_tt30 | tt | 21 | 19.686 | -6.21 | 93.3 | 137.0 | 93.2 | 123.0 | 0.45 | +532 | +0.00245 | 93.3 |
| build/sim_ac_tt30 | tt | 22 | 19.688 | -16.7 | 92.9 | 128.4 | 92.9 | 114.4 | 1.2 | +551 | +0.00495 | 93.0 |
| build/sim_ac_tt30 | tt | 23 | 19.677 | +5.93 | 89.5 | 137.4 | 89.4 | 123.4 | 0.33 | +829 | +0.00404 | 89.4 |
| build/sim_ac_tt30 | tt | 24 | 19.669 | +9.18 | 103.6 | 133.6 | 103.5 | 119.6 | 2.4 | +165 | +0.000519 | 103.4 |
| build/sim_ac_tt30 | tt | 25 | 19.666 | +6.15 | 95.9 | 137.1 | 95.8 | 123.1 | 0.68 | +397 | +0.00201 | 95.8 |
| build/sim_ac_tt30 | tt | 26 | 19.677 | -9.17 | 99.8 | 133.6 | 99.7 | 119.6 | 1.5 | +250 | -0.000403 | 99.8 |
| build/sim_ac_tt30 | tt | 27 | 19.685 | -2.14 | 99.1 | 146.2 | 99.0 | 132.3 | 0.36 | -274 | -0.00361 | 99.0 |
| build/sim_ac_tt30 | tt | 28 | 19.694 | -2.65 | 92.0 | 144.4 | 92.0 | 130.4 | 0.21 | -617 | -0.00535 | 92.0 |
| build/sim_ac_tt30 | tt | 29 | 19.684 | -16.7 | 108.9 | 128.4 | 108.6 | 114.4 | 8 | -92 | +0.000826 | 108.5 |
| build/sim_ac_tt30 | tt | 30 | 19.671 | +6.52 | 97.0 | 136.5 | 97.0 | 122.6 | 0.82 | +348 | +0.00241 | 97.0 |
