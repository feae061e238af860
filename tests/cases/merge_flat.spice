* NGSPICE file written for the finger-merge tests: four fingers of one
* transistor, two of them drawn the other way round, a dummy, a lone device,
* a resistor and capacitors.
.subckt tilvox_case_flat VSS OUT VDD IN
X0 OUT IN a_10# VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=8
X1 a_10# IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X2 OUT IN a_10# VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X3 a_10# IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=8
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.5
X5 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X6 a_10# IN a_10# VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=4
X7 a_10# VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
C0 OUT IN 0.25f
C1 a_10# VSS 1.5f
.ends
