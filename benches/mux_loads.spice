* Loads of the multiplexer's pins: four PMUTs, one front end on the RX bus, the sense inputs

xpmut0p pmut0p vss pmut_electrode
xpmut0n pmut0n vss pmut_electrode
xpmut1p pmut1p vss pmut_electrode
xpmut1n pmut1n vss pmut_electrode
xpmut2p pmut2p vss pmut_electrode
xpmut2n pmut2n vss pmut_electrode
xpmut3p pmut3p vss pmut_electrode
xpmut3n pmut3n vss pmut_electrode

xfront_p rxp vss front_end
xfront_n rxn vss front_end

clow_p0 pmut_low_p0 0 2f
clow_n0 pmut_low_n0 0 2f
clow_p1 pmut_low_p1 0 2f
clow_n1 pmut_low_n1 0 2f
clow_p2 pmut_low_p2 0 2f
clow_n2 pmut_low_n2 0 2f
clow_p3 pmut_low_p3 0 2f
clow_n3 pmut_low_n3 0 2f
