* TOP-LEVEL WIRE LOADS OF THE ANALOG MACRO
* Each net's extracted capacitance in the drawn tilvox_analog, less what the
* blocks' own extractions hold on their pins, read from the run of
* signoff/tilvox_analog.toml at tt on 2026-12-23, on the first drawing of
* the macro. VREF's 221 fF is left out, since the
* bench's 100 nF sits on it.
cw_out1 xdut.out1 0 29f
cw_out2 xdut.out2 0 116f
cw_sum1 xdut.sum1 0 34f
cw_ib_amp1 xdut.ib_amp1 0 91f
cw_ib_amp2 xdut.ib_amp2 0 20f
cw_ib_dac xdut.ib_dac 0 72f
cw_ib_servo xdut.ib_servo 0 107f
cw_ib_slicer xdut.ib_slicer 0 43f
