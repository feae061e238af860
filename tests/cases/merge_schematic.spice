* Schematic header for the finger-merge tests, ports in another order.
.subckt tilvox_case VDD VSS
+ IN OUT
XM1 OUT IN a VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=4 mult=1 m=1
.ends
