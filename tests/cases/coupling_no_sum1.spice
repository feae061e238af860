* extracted macro in which sum1 does not appear
.subckt tilvox_analog VDD VSS INP VREFS VREF IBIAS D5 D4 D3 D2 D1 D0 HOLD FAST DOUT
Cw0 out2 INP 3e-16
.ends tilvox_analog
