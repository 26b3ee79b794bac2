# Behavioural model

The behavioural model stands in for one SUCRE channel, both sides, where the extracted core is too
slow to simulate, for example in a run of the whole receive chain. It is the Verilog-A module
`sucre` in `model/sucre.va`, which `make model` compiles with OpenVAF into
`build/model/sucre.osdi`. It holds three laws: the RX switch's on-conductance, the TX switch's
on-resistance against the bootstrap voltage, and the isolation network that couples a transmit
edge into the RX pin. The model bench fits every parameter to the extracted core at each corner
and then holds the model's spike to the transistors' on the same edge.

## Ports

| Pin | Function |
|---|---|
| txp, txn | pulser side of the TX switches |
| pmutp, pmutn | PMUT electrodes |
| rxp, rxn | front-end side of the RX switches |
| mode | low for receive, high for transmit, at 1.8 V logic levels |
| vss | ground |

The five control inputs of the core are folded into `mode`, since the model has no sequencer
steps, no bootstrap charging and no sense cells. OpenVAF compiles only continuous-time
behaviour (event functions such as `cross` and `transition` compile but run wrong), so every law
is weighted by a smooth transmit share of the mode voltage:

    transmit = (1 + tanh((V(mode) - v_mode) / w_mode)) / 2,   receive = 1 - transmit

with v_mode = 0.9 V and w_mode = 50 mV. Every switch keeps g_leak = 1 pS when off.

## Laws

**RX switch (receive).** The series switch MR is an NMOS whose gate is at vdd5, so it conducts
less as the signal rises. We take its conductance as linear in the switch's common-mode voltage
v = (V(pmut) + V(rx)) / 2 over the receive range of 0 to 1.8 V:

    g = g0 - h v

**TX switch (transmit).** The bootstrap holds a fixed gate-source voltage v_boot on MT, whatever
the pulse level, so the on-resistance is set by v_boot alone:

    r_tx = tx_rs + 1 / (tx_k (v_boot - tx_vt))

The series term tx_rs is the device's own source and drain resistance. Without it, a fit over
the bootstrap range gives a threshold of about -4.6 V, which is no threshold at all.

**Isolation network (transmit).** The off series switch and its wiring couple the PMUT pin into
the RX pin through C_off, and the shunt switch MS holds the RX pin to ground through R_shunt. C_out
is the RX pin's own capacitance to ground. With the front end's 2 pF, the RX pin's time constant
is about 30 ps, far below the edge, so a ramp of A volts lasting t_r gives a plateau of

    spike = A R_shunt C_off / t_r

at the RX pin. At tt that is 5 V x 12.75 ohm x 3.63 fF / 25 ns = 9.2 uV, for a pulser with
20 ns 10-90 % edges (a 25 ns ramp).

## Use in ngspice

ngspice 45 loads the model with `pre_osdi` in the `.control` block. The `osdi` command does not
work there, because it runs after the netlist has been read, and the model is then unknown. The
instance name starts with N, and the parameters go on a `.model` card, as in
`benches/model/sucre_fit.spice`:

    .model sucre_fit sucre g0=58.7m h=9.21m tx_rs=11.6 tx_k=44.8m tx_vt=0.978 v_boot=4.43
    + c_off=3.63f r_shunt=12.7 c_out=183f
    nmodel txp txn pmutp pmutn rxp rxn mode vss sucre_fit
    .control
    pre_osdi build/model/sucre.osdi
    ...

## Fitting

`model/model_bench.py` is the model bench (`model` in `signoff/sucre.toml`). At each corner it
writes its decks from `benches/model/` into the run folder, with the corner's header and the
extracted core, drives the controls through the kit buffers, and fits the parameters with numpy
and scipy. Nothing is carried over from an earlier run. Every deck runs ngspice with one thread.

| Parameter | Figure | Fitted from | tt |
|---|---|---|---|
| g0, h | g0_ms, h_ms_per_v | `receive.sp`: receive state, both PMUT pins swept from 0 to 1.8 V in 0.1 V steps, 100 uA drawn through each RX switch and returned (as in the rx_ron bench). A line through 1/r against v. | 58.69 mS, 9.213 mS/V |
| tx_rs, tx_k, tx_vt | tx_rs_ohm, tx_k_ms_per_v, tx_vt_v | `transmit.sp`: transmit state, each pulser raised from 0 to vdd5/2 in 11 DC steps while G keeps its static charge, so that v_boot = V(G) - V(pmut) falls from its static value to about 2 V. 1 mA is drawn through each TX switch and returned. A least-squares fit of the law. | 11.64 ohm, 44.84 mS/V, 0.978 V |
| v_boot | v_boot_v | `boot.sp`: the control sequence of `benches/controls_tx.spice`, with the pulser idle. The lower side's V(G) - V(pmut) at the moment tx_ready would rise, 16 clock cycles (320 ns) after boot_chg. | 4.431 V |
| R_shunt, C_off, C_out | r_shunt_ohm, c_off_ff, c_out_ff | `transmit.sp`: transmit state, PMUT pins at vdd5/2, small signal from 1 MHz to 1 GHz. Each pulser in turn gives the transfer from PMUT to RX, and a current into each RX pin gives its admittance, with the front end left off. A least-squares fit on both sides. | 12.75 ohm, 3.627 fF, 183.3 fF |

The bench also prints how well each law fits its own data, as the largest relative error over
the points: rx_law_error_pct, tx_law_error_pct and isolation_fit_error_pct.

A few things were not obvious:

- At the foot of an edge, MR's drain and source sit at the same voltage, and the off switch then
  couples about 60 % more than anywhere else on the swing (C_off R_shunt of 72 fs at 0 V against
  46 fs at 0.5 V and 2.5 V, tt). The transient passes through that point in a fraction of a
  nanosecond and hardly sees it, but a small-signal fit at 0 V makes the model's spike 4 dB high.
  We fit at half the swing.
- The transfer from PMUT to RX has a real part that grows with the square of the frequency. It
  most likely comes through MR's gate, which follows the PMUT pin through its overlap capacitance,
  and it does not show on a 20 ns edge. The fit leaves it out and weighs only the imaginary part of the
  transfer.
- The RX pin's capacitance falls from 226 fF at 1 MHz to 174 fF above 100 MHz, because the shunt's
  gate is held by a weak device and floats at high frequency. C_out is one value across the band,
  and the 17 % of isolation_fit_error_pct at tt comes from there. It does not move the spike.
- In a DC operating point, G settles at about 4.65 V at tt, 0.2 V above what the native charger
  reaches in the 320 ns before tx_ready. We therefore take v_boot from the transient.
- The on-resistance runs measure drops of a few millivolts on levels of volts. The decks set
  reltol=1e-6 and vntol=1n, because the default tolerances leave errors of 0.1 % in the model's
  own records.

## Comparison

`edge.sp` runs the extracted core through the control sequence of `benches/controls_tx.spice`
(transmit at 420 ns), and `edge_model.sp` runs the model in transmit from the start. Both use the
pulser of `benches/model/edges.spice` (txp rises at 500 ns and txn at 560 ns, 5 V in 25 ns through
50 ohm, and both fall back 120 ns later), the PMUT electrodes and front ends of
`benches/board.spice`, and the spike bench's settings (gear, vntol=1n, abstol=1p, steps of at
most 50 ps). The spike at each RX output is its largest departure from the level just before
each edge, within the spacing of the edges, as in the spike bench. The figure

    spike_err_db = max over rxp, rxn of |20 log10(model peak / transistor peak)|

is held to 3 dB by the row model_spike at every corner.

## Results

From `signoff sim signoff/sucre.toml model --corner CORNER` on commit a75d418. One corner took
2 to 3 minutes on one core while the machine was shared, most of it the 760 ns edge run of the
extracted core.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| g0_ms | 58.69 | 59.62 | 53.27 |
| h_ms_per_v | 9.213 | 12.08 | 7.069 |
| tx_rs_ohm | 11.64 | 10.84 | 13.03 |
| tx_k_ms_per_v | 44.84 | 46.22 | 37.34 |
| tx_vt_v | 0.978 | 1.003 | 0.926 |
| v_boot_v | 4.431 | 3.923 | 4.974 |
| tx_ron_ohm | 18.10 | 18.25 | 19.64 |
| r_shunt_ohm | 12.75 | 12.62 | 13.99 |
| c_off_ff | 3.627 | 3.624 | 3.641 |
| c_out_ff | 183.3 | 185.6 | 183.6 |
| rx_law_error_pct | 1.97 | 3.71 | 1.14 |
| tx_law_error_pct | 0.21 | 0.21 | 0.17 |
| isolation_fit_error_pct | 17.4 | 17.1 | 17.7 |
| spike_transistor_uv | 9.246 | 8.279 | 11.20 |
| spike_model_uv | 9.246 | 8.233 | 11.20 |
| spike_err_db | 0.0006 | 0.048 | 0.0013 |

The model's RX pins follow the transistors' through all four edges, to within 0.2 uV, static
offset included (115 uV, from the front end's bias through R_shunt). What the model leaves out is
the 0.4 uV blip that each edge's corners put on the other side's RX pin.

## Receive distortion

In receive, the model's only nonlinearity is the RX switch's law g = g0 - h v, so it shows how
much distortion the switch resistance alone makes. `make model-linearity` runs the model on the
rx_linearity bench's echo (100 mVpp differential at 1 MHz through each PMUT's 20 pF, from
`benches/rx_echo.spice`) and sets its HD3 beside eq. 9 of "A High-Voltage Differential SPDT T/R
Switch for Ultrasound Systems" (Section III-B) and beside the extracted core on the same bench.
The runs behind the figures below are `signoff sim signoff/sucre.toml model --corner tt` for the
parameters and `signoff sim signoff/sucre.toml rx_linearity --corner tt --samples 0` for the core.

The model's HD3 is 177.8 dB under the fundamental, and eq. 9 gives 178.8 dB for the same
amplitude (22.5 mV at each PMUT pin), with g taken at the front end's 0.9 V bias and C_out + 2 pF
as the load. The extracted core gives 156.3 dB, about 22 dB more distortion, and one side's HD2
tells the same story (106.8 dB under for the core, 124.1 dB for the model). The core's distortion
is therefore set by the voltage dependence of the junction and gate capacitances on the pin and
RX nodes, which form a divider with the PMUT's 20 pF, and not by the switch resistance. The model
holds linear capacitances only, so it understates the receive distortion by about 20 dB and
should not be used for it. The table is in `doc/model_records.md`.

Note that the model carries no capacitance on its PMUT pins (the core has about 2.3 pF there,
mostly CB to the grounded G), so the same echo leaves 89.9 mVpp at the model's RX pins against
81.4 mVpp at the core's. At the core's amplitude eq. 9 would give 1.7 dB less distortion, which
does not change the comparison.

## The model under a planted fault

The planted fault tests/faults/narrow_series_switch.patch draws MR at a tenth of its width, in the
schematic and the layout alike. We applied it to a copy of commit b8f62f7 and ran the model bench
at tt (`signoff sim signoff/sucre.toml model --corner tt`). The fit follows the slip, and the
model still matches the transistors on the comparison edges.

| Figure | As drawn | MR at a tenth |
|---|---|---|
| g0_ms | 58.69 | 5.777 |
| h_ms_per_v | 9.213 | 0.991 |
| c_off_ff | 3.627 | 1.007 |
| spike_transistor_uv | 9.246 | 2.653 |
| spike_err_db | 0.0006 | 0.29 |

In sign-off the same fault is caught by the row rx_on_resistance, which it fails at every corner
(203 to 216 ohm in the faults check of the clean-clone `.ci/run` of commit b8f62f7).

## Records

`make model-ron` and `make model-spike` run the model over the whole receive range and against
the edge time and the shunt's width, and `make model-linearity` runs it on the receive linearity
bench's echo, with the parameters of the tt run
(`MODEL_RUN=build/signoff/sucre.sim.model/spec/model/tt` by default, and they fail if it is
missing). `make model-linearity` also reads the extracted core's rx_linearity run at tt without
mismatch (`LINEARITY_RUN=build/signoff/sucre.sim.rx_linearity/spec/rx_linearity/tt` by default,
from `signoff sim signoff/sucre.toml rx_linearity --corner tt --samples 0`). Each record writes
its section of `doc/model_records.md`, and the first two a CSV under `build/model/`. Note
that `signoff sim` empties `build/signoff/sucre.sim.model/` on every run, so the tt run must be
the last one before the records.
