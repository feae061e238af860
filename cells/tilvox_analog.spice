.subckt tilvox_analog VDD VSS INP VREFS VREF IBIAS D5 D4 D3 D2 D1 D0 HOLD FAST DOUT
xbias VDD VSS IBIAS ib_amp1 ib_amp2 ib_dac ib_servo ib_slicer tilvox_bias
xstage1 VDD VSS INP VREFS sum1 out1 out1 ib_amp1 ib_dac D5 D4 D3 D2 D1 D0 tilvox_stage1
xstage2 VDD VSS out1 VREF out2 out2 ib_amp2 tilvox_stage2
xservo VDD VSS VREF out2 sum1 ib_servo HOLD FAST tilvox_servo
xslicer VDD VSS out2 VREF DOUT ib_slicer tilvox_slicer

.ends tilvox_analog
