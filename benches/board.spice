* Board-side models shared by the benches

* bimorph PMUT electrode: 20 pF static capacitance and a motional branch near 1 MHz
.subckt pmut_electrode pin vss
c0 pin vss 20p
rm pin motion_1 8k
lm motion_1 motion_2 12.7m
cm motion_2 vss 2p
.ends pmut_electrode

* receive front end input: 2 pF, biased at 0.9 V through 100 kohm
.subckt front_end rx vss
cin rx vss 2p
rbias rx bias 100k
vbias bias vss 0.9
.ends front_end
