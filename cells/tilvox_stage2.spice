.subckt tilvox_stage2 VDD VSS IN VREF OUT2 IB_AMP
xamp VDD VSS IN sum2 OUT2 IB_AMP tilvox_amp2
xfeedback OUT2 sum2 VREF VSS tilvox_feedback2

* WIRE LOADS
cw_sum2 sum2 VSS 30f
cw_out2 OUT2 VSS 40f
.ends tilvox_stage2
