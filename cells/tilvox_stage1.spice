.subckt tilvox_stage1 VDD VSS INP VREFS SUM1 OUT1 FB1 IB_AMP IB_DAC D5 D4 D3 D2 D1 D0
* OUT1 and FB1 are joined one level up, where the loop bench breaks the loop
xamp VDD VSS INP SUM1 OUT1 IB_AMP tilvox_amp1
xfeedback FB1 SUM1 VREFS VSS tilvox_feedback
xdac VDD VSS SUM1 IB_DAC D5 D4 D3 D2 D1 D0 tilvox_trimdac

* INPUT DAMPING
* 10.0 kOhm across the coil lowers the tank's peak near 107 kHz by about
* 15 dB; at 4 kHz the coil's 27 Ohm shunts its noise current.
XRDAMP INP VREFS VSS sky130_fd_pr__res_high_po_1p41 l=42.2
.ends tilvox_stage1
