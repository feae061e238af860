* TILVOX macro AC bench: EMF to out2 through the coil model on the extracted analog macro, servo in normal mode
.include benches/ac_chain.spice
.end
