.subckt tilvox_stage1 VDD VSS INP VREF SUM1 OUT1 FB1 IB_AMP IB_DAC D5 D4 D3 D2 D1 D0
* OUT1 and FB1 are joined one level up, where the loop bench breaks the loop
xamp VDD VSS INP SUM1 OUT1 IB_AMP tilvox_amp1
xfeedback FB1 SUM1 VREF VSS tilvox_feedback
xdac VDD VSS SUM1 IB_DAC D5 D4 D3 D2 D1 D0 tilvox_trimdac
.ends tilvox_stage1
