* Board-side models shared by the benches

* Bimorph PMUT electrode loaded by tissue: 20 pF, and a motional branch resonant at 1 MHz with
* a coupling factor k2 of 2 % (Cm = k2 C0 / (1 - k2)) and a Q of 4. A burst at resonance leaves
* it ringing for a few microseconds after transmit, which is the worst case for the exit.
.subckt pmut_electrode pin vss
c0 pin vss 20p
rm pin motion_1 97k
lm motion_1 motion_2 62m
cm motion_2 vss 0.41p
.ends pmut_electrode

* receive front end input: 2 pF, biased at 0.9 V through 100 kohm
.subckt front_end rx vss
cin rx vss 2p
rbias rx bias 100k
vbias bias vss 0.9
.ends front_end
