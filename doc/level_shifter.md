# Level shifter and its keeper

The level shifter (`cells/sucre_ls.sch`) carries one sequencer output from 1.8 V to 5 V. A 1.8 V
inverter makes in_b, and two more make set (about equal to in) and reset (its complement), each
with a 147 kohm release resistor that slows its fall. set pulls latch_b down and reset pulls latch
down, each through a 5 V NMOS and a cascode whose gate is on vdd18. A weak PMOS pair completes the
rails, and two inverter stages drive out (equal to latch), out_b and the slow out_slow. While vdd18
is present one pull-down is always on, so the state follows the input and the latch only fills in
the rails.

## Power-up keeper

With vdd18 absent both cascodes are off and nothing on the 5 V side pulls either latch node down.
The keeper cell (`cells/sucre_keep.sch`) gives each latch a defined state then. It contains two
cross-coupled nfet_g5v0d10v5: MKS (1u/0.5u) pulls its low port down with its gate on high, and
MKW (0.42u/8u) pulls high down with its gate on low. MKS has 38 times the W/L of MKW, which decides
a slow ramp. On a fast ramp both nodes are lifted by coupling before the PMOS pair conducts, and
there MKW's 3.4 um2 gate holds the low node back while MKS's small gate barely loads the high one.

The core places one keeper on each shifter's latch nodes, so that every output comes up in its
count 1 state:

| Shifter | Output at power-up | Keeper low port | Keeper high port |
|---|---|---|---|
| xls_shunt, xls_rx, xls_well, xls_dis | high | latch_b | latch |
| xls_chg | low | latch | latch_b |

In the layout the keeper sits in the free corner of each shifter, to the right of the drive stage,
on the shifter's own vss rail. latch and latch_b leave the shifter on two met3 columns, and the chg
keeper is the same cell turned around left to right.

Note that the keeper decides the state only while vdd5 comes up without vdd18. If vdd18 is
switched off while vdd5 stays up, the sequencer's outputs fall with it, each latch keeps the state
its input last set, and the keepers hold it there (see the pending list).

## Block runs

The figures below are from a block deck of one shifter of each polarity with its keeper, on the
schematic, which is not kept in the project. vdd5 ramps from 0 V with vdd18 held at 0 V, or with
vdd18 and the inputs at their count 1 levels 1 us earlier, and the run goes on to 110 us. Ten
mismatch samples were drawn at each corner and ramp, and every one of them came up in its count 1
state.

| Case | Corner | Ramps | Worst low node | Worst drop of the high node | Current, two shifters |
|---|---|---|---|---|---|
| vdd18 at 0 V | tt | 1, 10, 100 us | 12 nV | 0.4 uV | 0.23 nA |
| vdd18 at 0 V | ss_cold | 1, 10, 100 us | 20 nV | 0.3 uV | 0.08 nA |
| vdd18 at 0 V | ff_hot | 1, 10, 100 us | 18 nV | 3.5 uV | 7.4 nA |
| vdd18 first | tt | 10 us | 4 nV | 0.5 uV | 0.71 nA |
| vdd18 first | ss_cold | 10 us | 4 nV | 0.3 uV | 0.10 nA |
| vdd18 first | ff_hot | 10 us | 6 nV | 9.8 uV | 80 nA |

The same keeper still came up right in all ten samples at tt with a 50 ns ramp. In receive, with
the shunt shifter held against its keeper, the two shifters draw 0.27 nA at tt (0.25 nA without
keepers), from both supplies, over the last microsecond of a 40 us transient.

The keeper adds load to the latch nodes and so some delay, while the output edges stay as they
were. The table gives the delay from the input's half level to out's, and the 10 to 90 % edges of
out, with 1 pF on out and out_b and 2 pF on out_slow. ss_cold_18low_5high is ss, 0 C, 1.62 V and
5.5 V, the weakest ratio of the shifter.

| Corner | Shifter | Delay, rising (ns) | Delay, falling (ns) | out rise (ns) | out fall (ns) | out_slow rise (ns) | out_slow fall (ns) |
|---|---|---|---|---|---|---|---|
| tt | without keeper | 2.51 | 1.34 | 0.86 | 0.91 | 209.6 | 1.69 |
| tt | output high at power-up | 2.60 | 1.37 | 0.87 | 0.91 | 209.6 | 1.69 |
| tt | output low at power-up | 2.93 | 1.47 | 0.89 | 0.91 | 209.6 | 1.69 |
| ss_cold | without keeper | 2.50 | 1.64 | 0.91 | 0.92 | 239.8 | 1.76 |
| ss_cold | output high at power-up | 2.74 | 1.68 | 0.91 | 0.93 | 239.8 | 1.77 |
| ss_cold | output low at power-up | 3.00 | 1.84 | 0.93 | 0.92 | 239.8 | 1.76 |
| ff_hot | without keeper | 2.58 | 1.24 | 0.88 | 0.95 | 198.9 | 1.77 |
| ff_hot | output high at power-up | 2.67 | 1.26 | 0.88 | 0.96 | 198.9 | 1.77 |
| ff_hot | output low at power-up | 2.97 | 1.34 | 0.91 | 0.96 | 198.9 | 1.77 |
| ss_cold_18low_5high | without keeper | 2.17 | 1.58 | 0.81 | 0.86 | 202.3 | 1.59 |
| ss_cold_18low_5high | output high at power-up | 2.58 | 1.63 | 0.81 | 0.86 | 202.3 | 1.60 |
| ss_cold_18low_5high | output low at power-up | 2.65 | 1.83 | 0.83 | 0.86 | 202.3 | 1.60 |

The worst added delay is 0.50 ns (rising, output low at power-up, ss_cold), against a dwell of 80 ns
between the sequencer's steps.
