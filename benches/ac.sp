* TILVOX chain AC bench: EMF to out2 through the coil model, servo in normal mode
.include cells/tilvox_analog.spice
.include benches/chain_wires.spice
.include benches/ac_chain.spice
.end
