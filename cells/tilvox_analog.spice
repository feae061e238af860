.subckt tilvox_analog VDD VSS INP VREFS VREF IBIAS D5 D4 D3 D2 D1 D0 HOLD FAST DOUT
xbias VDD VSS IBIAS ib_amp1 ib_amp2 ib_dac ib_servo ib_slicer tilvox_bias
xstage1 VDD VSS INP VREFS sum1 out1 out1 ib_amp1 ib_dac D5 D4 D3 D2 D1 D0 tilvox_stage1
xstage2 VDD VSS out1 VREF out2 out2 ib_amp2 tilvox_stage2
xservo VDD VSS VREF out2 sum1 ib_servo HOLD FAST tilvox_servo
xslicer VDD VSS out2 VREF DOUT ib_slicer tilvox_slicer

* WIRE LOADS
* out1 crosses from stage1 to stage2; out2 runs to the slicer and the servo
cw_out1 out1 VSS 150f
cw_out2 out2 VSS 150f
cw_sum1 sum1 VSS 80f
cw_vref VREF VSS 300f
cw_bias ib_amp1 VSS 50f
.ends tilvox_analog
