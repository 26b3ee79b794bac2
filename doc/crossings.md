# SUCRE at the crossings

The locked corners (tt, ss_cold and ff_hot) move process, supplies, temperature and passives
together. Before we called the corners closed, we ran the shortest benches at the crossings that
the specification's ranges allow, with the switch core extracted from its layout. The corners
are in `crossings/sucre_crossings.toml`, and `make crossings` runs them. That configuration is
kept outside `signoff/`, so CI does not run it.

| Corner | Process | Temperature | vdd18 | vdd5 | Passives | Why |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | 0 C | 1.98 V | 5.5 V | typical | slow and cold, supplies high |
| ss_cold_low | ss | 0 C | 1.62 V | 4.5 V | typical | slow and cold, supplies low, worst for the bootstrap |
| ff_cold_high | ff | 0 C | 1.98 V | 5.5 V | typical | fast and cold, supplies high, worst for oxide |
| ff_hot_low | ff | 85 C | 1.62 V | 4.5 V | typical | fast and hot, supplies low |
| ss_cold_18low_5high | ss | 0 C | 1.62 V | 5.5 V | typical | weakest level-shifter ratio |
| tt_18high_5low | tt | 27 C | 1.98 V | 4.5 V | typical | the other supply crossing |
| ss_passives_low | ss | 0 C | 1.62 V | 4.5 V | res and cap low | passives against transistors |
| ff_passives_high | ff | 85 C | 1.98 V | 5.5 V | res and cap high | passives against transistors |

The tx_edge, spike, rx_ron and power-up benches ran at every crossing. The system bench, which
takes several minutes, ran at ff_cold_high and ss_cold_low. No mismatch samples were drawn here.

## Results

From `signoff run crossings/sucre_crossings.toml` (`make crossings`) at commit 895d464, which
took 9.6 minutes on 8 cores beside one system run of `make step-check`, and ended SIGNOFF PASS.
"Worst" is the worst crossing for the row. The core is extracted with C-only parasitics; signoff
labels the rows "on the schematic" because the benches' kit buffers have no layout.

| Row | Limit | Worst | At | Best |
|---|---|---|---|---|
| tx_on_voltage (tx_edge.von_v) | at most 0.3 V | 0.090 V | ff_passives_high | 0.069 V |
| tx_rise (tx_edge.rise_ns) | at most 24 ns | 20.11 ns | ff_hot_low | 20.08 ns |
| rx_on_resistance (rx_ron.ron_ohm) | at most 100 ohm | 24.3 ohm | ff_hot_low | 16.7 ohm |
| rx_spike (spike.peak_mv) | at most 2 mV | 0.0112 mV | ff_passives_high | 0.0082 mV |
| oxide_stress (system.oxide_v) | at most 5.6 V | 5.5822 V | ff_cold_high | 4.585 V |
| bootstrap_vgs (system.boot_vgs_v) | at least 3.0 V | 3.822 V | ss_cold_low | 4.746 V |
| main (system.tx_on_v) | at most 0.3 V | 0.072 V | ff_cold_high | 0.069 V |
| pin_undershoot (system.pin_undershoot_v) | at least -0.3 V | -0.205 V | ff_cold_high | -0.189 V |
| powerup_vdd5_current (powerup.i5_absent_ua) | at most 2 uA | 0.024 uA | ff_passives_high | 0.0007 uA |
| powerup_bootstrap_off (powerup.g_absent_v) | at most 0.5 V | 0.105 V | ss_passives_low | 0.065 V |
| powerup_state (powerup.state_faults) | 0 | 0 | every crossing | 0 |
| powerup_oxide (powerup.oxide_v) | at most 5.6 V | 5.5004 V | ss_cold_high | 4.5002 V |

No block stopped working and no row was missed, so no crossing was added as a corner. The oxide
figure at ff_cold_high leaves 18 mV to the row. MC stays outside its model's range there, as
at ff_hot: its body-source voltage reaches -5.510 V and its gate-source voltage 5.543 V
(system.charger_vbs_v and system.charger_vgs_v), against -5.5 V and 5.5 V, and the case stays on
the pending list under dr9.
