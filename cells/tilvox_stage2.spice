.subckt tilvox_stage2 VDD VSS IN VREF OUT2 FB2 IB_AMP
* OUT2 and FB2 are joined one level up, where the loop bench breaks the loop
xamp VDD VSS IN sum2 OUT2 IB_AMP tilvox_amp2
xfeedback FB2 sum2 VREF VSS tilvox_feedback2
.ends tilvox_stage2
