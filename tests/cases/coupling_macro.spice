* extracted macro with known couplings to INP and sum1
.subckt tilvox_analog VDD VSS INP VREFS VREF IBIAS D5 D4 D3 D2 D1 D0 HOLD FAST DOUT
xstage1_xamp_m1 net_1 INP sum1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
Cw0 out2 INP 3e-16
Cw1 INP out2 2e-16
Cw2 DOUT sum1 0.7f
Cw3 sum1 DOUT 1.2e-16
Cw4 D3 INP 4e-17
Cw5 INP D3 2e-17
Cw6 D5 sum1 1.5e-15
Cw7 out2 VSS 9e-14
Cw8 HOLD FAST 2e-16
Cw9 INP
+ VREFS 1e-16
.ends tilvox_analog
.subckt tilvox_other A B
Cx out2 INP 1e-12
.ends tilvox_other
