# Model records

The behavioural model (`model/sucre.va`) is run here with the parameters that the model bench
fitted to the extracted core at tt. `make model-ron`, `make model-spike` and `make model-linearity`
each rewrite their own section, from the run folder named in it. They need that run of the model bench first, so CI does
not make them. A row over the specification's limit is kept and marked.

The tables below were made from the model bench's tt run in the clean-clone `.ci/run` of commit
b8f62f7, by `make model-ron model-spike MODEL_RUN=build/signoff/sucre/spec/model/tt`, and made
again the same way from the run of 7a388de, which gave the same tables.
The receive linearity section comes from later runs at tt on the extracted core, named in it.

## RX on-resistance over the receive range

From the model bench's tt run in `build/signoff/sucre/spec/model/tt` (g0_ms = 58.6908, h_ms_per_v = 9.21291).
The extracted core's figures are those of the bench's own receive sweep in that run. The row's limit is 100 ohm, and the CSV is `build/model/ron.csv`.

| Common mode (V) | Model (ohm) | Extracted core (ohm) | Within 100 ohm |
|---|---|---|---|
| 0.0 | 17.04 | 17.20 | yes |
| 0.1 | 17.31 | 17.44 | yes |
| 0.2 | 17.59 | 17.68 | yes |
| 0.3 | 17.88 | 17.92 | yes |
| 0.4 | 18.18 | 18.18 | yes |
| 0.5 | 18.49 | 18.45 | yes |
| 0.6 | 18.81 | 18.73 | yes |
| 0.7 | 19.14 | 19.03 | yes |
| 0.8 | 19.48 | 19.35 | yes |
| 0.9 | 19.84 | 19.68 | yes |
| 1.0 | 20.21 | 20.04 | yes |
| 1.1 | 20.59 | 20.43 | yes |
| 1.2 | 20.99 | 20.84 | yes |
| 1.3 | 21.40 | 21.29 | yes |
| 1.4 | 21.83 | 21.77 | yes |
| 1.5 | 22.28 | 22.30 | yes |
| 1.6 | 22.74 | 22.88 | yes |
| 1.7 | 23.23 | 23.51 | yes |
| 1.8 | 23.74 | 24.22 | yes |

## Spike at an RX output

From the model bench's tt run in `build/signoff/sucre/spec/model/tt` (r_shunt_ohm = 12.7478, c_off_ff = 3.62702, c_out_ff = 183.3).
One txp pulse of 5 V swings each way into the board loads, and the spike is the worse of the two RX outputs. The row's limit is 2 mV, and the CSV is `build/model/spike.csv`.

Against the 10-90 % edge time, with MS at its drawn 135 um:

| Edge time (ns) | Spike (mV) | Within 2 mV |
|---|---|---|
| 10 | 0.01849 | yes |
| 15 | 0.01233 | yes |
| 20 | 0.009246 | yes |
| 25 | 0.007397 | yes |
| 30 | 0.006164 | yes |
| 35 | 0.005283 | yes |
| 40 | 0.004623 | yes |

Against the width of MS, with 20 ns edges. R_shunt is scaled inversely with the width and C_out is kept, which understates C_out for a wider shunt.

| MS width (um) | R_shunt (ohm) | Spike (mV) | Within 2 mV |
|---|---|---|---|
| 0.5 | 3442 | 2.318 | **no, over the limit** |
| 1 | 1721 | 1.225 | yes |
| 2 | 860.5 | 0.6189 | yes |
| 5 | 344.2 | 0.2488 | yes |
| 15 | 114.7 | 0.08313 | yes |
| 45 | 38.24 | 0.02773 | yes |
| 135 | 12.75 | 0.009246 | yes |
| 270 | 6.374 | 0.004623 | yes |

## Receive linearity

From the model bench's tt run in `build/signoff/sucre.sim.model/spec/model/tt` (g0_ms = 58.6908, h_ms_per_v = 9.21291, c_out_ff = 183.3).
The extracted core's figures are those of the rx_linearity run in `build/signoff/sucre.sim.rx_linearity/spec/rx_linearity/tt`. The echo is 100 mVpp differential at 1 MHz through each PMUT's 20 pF, which leaves 81.4 mVpp at the core's RX pins and 89.9 mVpp at the model's, since the model carries no capacitance on its PMUT pins. Its replica follows the model's own C_out and conductance. Eq. 9 of "A High-Voltage Differential SPDT T/R Switch for Ultrasound Systems" (Section III-B) takes the model's amplitude at each PMUT pin (22.48 mV), g = g0 - h 0.9 V at the front end's bias and C_out + 2 pF = 2.18 pF. Levels are in dB under the fundamental.

| Figure (dB under) | Behavioural model | Eq. 9 | Extracted core |
|---|---|---|---|
| HD3, differential | 177.8 | 178.8 | 156.3 |
| HD2, differential | > 209 (floor) |  | > 201 (floor) |
| THD, differential | 177.8 |  | 156.3 |
| HD2, worse side | 124.1 |  | 106.8 |
| Floor (THD of the linear replica) | 218.9 |  | 211.1 |
