* extracted macro with a capacitor value that does not parse
.subckt tilvox_analog VDD VSS INP VREFS VREF IBIAS D5 D4 D3 D2 D1 D0 HOLD FAST DOUT
Cw0 out2 INP 3e-16
Cw1 sum1 DOUT 1.2x-16
.ends tilvox_analog
