* SUPPLY, REFERENCE AND BIAS
* The values of benches/chain_sources.spice, without the coil and the logic.
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
vref_source vref_source 0 dc {vref}
rref vref_source vref 1k
cref vref 0 100n
vbias_supply bias_supply 0 dc {vdd}
ibias_source bias_supply ibias dc 1u
rbias bias_supply ibias 100meg
xbias vdd 0 ibias ib_amp1 ib_amp2 ib_dac ib_servo ib_slicer tilvox_bias
