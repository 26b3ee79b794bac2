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

The tx_edge, spike and rx_ron benches ran at every crossing. The system bench, which takes
several minutes, ran at ff_cold_high and ss_cold_low. No mismatch samples were drawn here.

## Results

From `signoff run crossings/sucre_crossings.toml` at commit 6f6c366 (45 minutes on 8 cores,
sharing them with a CI run), which ended SIGNOFF PASS. "Worst" is the worst crossing for the
row. The core is extracted with C-only parasitics; signoff labels the rows "on the schematic"
because the benches' kit buffers have no layout.

| Row | Limit | Worst | At | Best |
|---|---|---|---|---|
| tx_on_voltage (tx_edge.von_v) | at most 0.3 V | 0.090 V | ff_passives_high | 0.069 V |
| tx_rise (tx_edge.rise_ns) | at most 24 ns | 20.11 ns | ff_hot_low | 20.08 ns |
| rx_on_resistance (rx_ron.ron_ohm) | at most 100 ohm | 24.3 ohm | ff_hot_low | 16.7 ohm |
| rx_spike (spike.peak_mv) | at most 2 mV | 0.0112 mV | ff_passives_high | 0.0083 mV |
| oxide_stress (system.oxide_v) | at most 5.6 V | 5.5815 V | ff_cold_high | 4.584 V |
| bootstrap_vgs (system.boot_vgs_v) | at least 3.0 V | 3.822 V | ss_cold_low | 4.747 V |
| main (system.tx_on_v) | at most 0.3 V | 0.072 V | ff_cold_high | 0.069 V |

No block stopped working and no row was missed, so no crossing was added as a corner. The oxide
figure at ff_cold_high leaves 18 mV to the row, on MCN1 in the TX half (mbp_g lifted above vdd5
at the entry), and MC's body-source voltage reaches -5.60 V there (system.charger_vbs_v), just
beyond the -5.5 V of the native device's model range. The first is in the design failures, and
the second stays on the pending list under dr9.
