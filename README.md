# SUCRE

SUCRE is a differential single-pole double-throw transmit/receive switch for one channel of a
wearable ultrasound chip in SKY130. It connects the two electrodes of a bimorph PMUT either to a
0 to 5 V pulser or to a 1.8 V receive front end. Each side has a bootstrapped NMOS transmit switch
and a series-shunt receive switch. Level shifters carry the commands of a small SystemVerilog
sequencer from 1.8 V to 5 V, and a sense cell on each PMUT pin tells the sequencer when the pin
is back near ground.

```
  txp ──50 Ω pulser── MT_P ──┬── pmutp ── MR_P ──┬── rxp (front end, 0.9 V bias)
                  G_P ─┤CB_P├─┘      │            MS_P
         MC_P, boot_b pair, wells    sense_P      │
                                     │           vss
  tx_req, clk, rst_n ─► sequencer ─► kit buffers ─► level shifters
                          ▲  shunt_on, rx_on, well_rx, boot_dis, boot_chg
                          └── pmut_low_p, pmut_low_n
  txn ──── (mirror image) ──── pmutn ── MR_N ── rxn
```

The bootstrap capacitor CB is charged from vdd5 through the native device MC and then holds a
fixed gate-source voltage on MT while its source follows the pulse. The sequencer steps through
six counts with a dwell of four 50 MHz cycles each. It closes the shunts before the series
switches open, moves the wells before either switch conducts, and keeps four cycles of dead time
between discharging and charging the bootstrap.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| txp, txn | input | 0 to vdd5 | pulser, 50 Ω source, 20 ns edges |
| pmutp, pmutn | inout | 0 to vdd5 | PMUT electrodes, 20 pF each |
| rxp, rxn | output | 0 to 1.8 V | front-end inputs, 2 pF each, biased at 0.9 V by the front end |
| tx_req | input | 1.8 V | high requests transmit |
| clk | input | 1.8 V | 50 MHz |
| rst_n | input | 1.8 V | asynchronous reset, low active |
| tx_ready | output | 1.8 V | bootstrap charged, the pulser may fire |
| vdd18, vdd5, vss | supply | | 1.8 V and 5 V, each within 10 % |

The pulser must obey three rules. It stays low until tx_ready is high. It never starts a rising
edge once tx_req has fallen, and tx_ready falls together with tx_req to tell it so (a pulse
already under way may finish). rst_n is asserted only while the pulser is idle, because only a
running clock can order the exit from a pulse.

A transmit request takes about 0.5 us to reach count 5 and tx_ready follows 16 cycles later. If
tx_req falls during a pulse, SUCRE stays in transmit until both PMUT pins have read low for a
whole dwell. On the way out it holds count 1 for 128 cycles, so the PMUT rings down into the
shunt. A reset puts the switch at count 1 at once and it then steps to receive the same way. The
front end's bias (100 kΩ in the benches) then needs about 20 us to settle the receive pins within
1 mV.

## Results

Every bench simulates the switch core as extracted from its layout, with C-only parasitics.
The sequencer, and the kit buffers that the benches drive the core through, are the kit's
cells from their SPICE netlists. The figures come from the clean-clone `.ci/run` of commit
0a342e8 (`signoff run signoff/sucre.toml`, run folders under `build/signoff/sucre/spec/`),
which ended SIGNOFF OPEN with only the pending rows open. The spike is the worst of the nominal run and 10 mismatch samples
at each corner. The main row adds 3 mismatch samples of the system bench at each corner.

| Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| On-voltage across MT during an edge (tx_edge.von_v) | at most 0.3 V | 0.076 V | 0.069 V | 0.090 V | extracted |
| TX 10-90 % rise into 20 pF (tx_edge.rise_ns) | at most 24 ns | 20.09 ns | 20.09 ns | 20.10 ns | extracted |
| Worst on-voltage over the burst, sequencer in the loop (system.tx_on_v) | at most 0.3 V | 0.076 V | 0.069 V | 0.090 V | extracted |
| Largest oxide voltage, every MOSFET (system.oxide_v) | at most 5.6 V | 5.078 V | 4.581 V | 5.581 V | extracted |
| Lowest bootstrap voltage (system.boot_vgs_v) | at least 3.0 V | 4.32 V | 3.83 V | 4.83 V | extracted |
| RX on-resistance at 0.9 V (rx_ron.ron_ohm) | at most 100 Ω | 19.7 Ω | 20.2 Ω | 21.2 Ω | extracted |
| Spike at an RX output, worst of 11 runs (spike.peak_mv) | at most 2 mV (0.5 mV stretch) | 0.0093 mV | 0.0083 mV | 0.0112 mV | extracted |
| RX-mode current, clock stopped (idle.iq_ua) | at most 2 uA at tt | 0.0033 uA | | | extracted |
| Deepest dip of G below ground (system.g_dip_mv) | | 45 mV | 42 mV | 45 mV | extracted |
| MC drain-source peak (system.charger_vds_v) | 5.5 V model range | 4.38 V | 3.89 V | 4.91 V | extracted |
| MC body-source extreme (system.charger_vbs_v) | -5.5 V model range | -5.10 V | -4.60 V | -5.60 V | extracted |
| Dead time between the bootstrap phases (system.dead_time_ns) | | 79.9 ns | 79.9 ns | 79.9 ns | extracted |
| Ring-down hold at count 1 (system.ringdown_us) | | 2.56 us | 2.56 us | 2.56 us | extracted |
| RX settling to 1 mV of 0.9 V after transmit (system.rx_settle_us) | | 19.7 us | 19.9 us | 21.1 us | extracted |

The oxide figure at ff_hot leaves 19 mV to its row, on the NAND that drives MBP, and MC's
body-source voltage passes the model range by 0.1 V at a reset in transmit. The design
failures tell how the first came about, and the pending list keeps the second. The spike is
set by the 3.6 fF from each PMUT pin to its RX pin in the layout, two decades under the row.
Runs at the crossings of the supply, temperature and passive ranges are in `doc/crossings.md`.

## Layout

![Layout of the switch core](doc/layout.png)

The switch core (level shifters, TX halves, RX halves and sense cells, without the sequencer) is
drawn by Magic scripts in `layout/`, one for each leaf cell and `sucre_core.tcl`, which places
and wires them. `make layout` writes the GDS under `build/layout/`. The TX halves sit at the
outer edges, each in its own deep n-well on vdd5, with a grounded substrate strip between them
and the RX row. The five level shifters form one row across the middle, and the N side is the
mirror image of the P side. The picture above is made from the GDS by `tools/layout_png.py`.

We traded area for isolation. The core is about 188 um by 215 um (40355 um2, the
`sucre_core.area_um2` figure of `signoff run signoff/sucre_core.toml`), and much of it is
routing channel, so that no PMUT wire runs beside an RX wire or a series gate wire. The
extracted capacitances that matter are below (`signoff extract signoff/sucre_core.toml` on
this commit).

| Coupling | Extracted |
|---|---|
| pmutp to rxp, pmutn to rxn | 3.6 fF each |
| pmutp to rxn, pmutn to rxp | below the extraction's threshold |
| each PMUT pin to the series gates (rx_gate) | 3.4 fF |
| G to fixed nets (boot_b, vdd5, vss), each side | 24 fF |

Most of the pmut-to-rx figure is MR's own source and drain strips, whose metal is staggered
to keep it this low (see the design failures). A 2 mV spike would need about 0.6 pF, and the
0.5 mV stretch row about 150 fF.

## Use

The main job, the whole switch with its sequencer at the typical corner:

    make system

The tests, the project's own and then the whole sign-off of both configurations:

    make check

Outside CI, `make crossings` runs the shortest benches at the crossings of the supply,
temperature and passive ranges (see `doc/crossings.md`), and `make step-check` runs the system
bench at ff_hot with step limits of 1 ns and 0.2 ns.

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip machines, which holds the
figures to the locked limits of the specification in `signoff/sucre.limits.toml`. Only
`SIGNOFF PASS`, its last line, means signed off. `signoff/pending` lists every row, cell and
planted fault that is not met or not built yet, with its reason, and CI prints it.

There are two configurations. `signoff/sucre.toml` holds every row of the specification and
simulates the extracted core in every bench. `signoff/sucre_core.toml` holds the drawn core's
DRC (the kit's KLayout deck and Magic's full rules), its LVS against the cell netlists, and the
RX on-resistance on the core alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols of the leaf blocks, and the core netlist |
| layout/ | Magic scripts of the leaf cells and of the core |
| rtl/ | the sequencer and its self-checking testbench |
| benches/ | ngspice decks of the sign-off benches |
| flow/ | the sequencer's configuration, constraints and run script for the OpenROAD flow |
| tools/ | measurements of the benches, the netlister of the synthesised sequencer, the flow figures, the layout pictures |
| tests/ | known-answer tests of the measurements |
| crossings/ | the configuration of the crossings run, outside CI |
| doc/ | design review findings, design failures, the crossings table and the layout pictures |
| signoff/ | sign-off configurations, locked limits and the pending list |
