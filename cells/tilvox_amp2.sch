v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=IB}
T {Bias} -80 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB0 W=16 L=4 nf=2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {IB diode, 2 units share 1 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MB1 W=8 L=4 nf=1}
C {devices/lab_pin.sym} 380 30 0 1 {name=l5 lab=NB}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
T {one unit into the NMOS diode} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MB2 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=NB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {NMOS bias diode} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MB13 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=PG}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {feeds the degenerated PMOS diode} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MB14 W=8 L=4 nf=1}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l17 lab=PG}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=PG}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l19 lab=SBD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 lab=VDD}
T {one unit of M5} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 0 0 0 {name=RB1 L=865 mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l22 lab=SBD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l23 lab=VSS}
T {5 times R5 at one unit, same drop} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MB3 W=8 L=4 nf=1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 lab=VCN}
C {devices/lab_pin.sym} -20 220 0 0 {name=l25 lab=IB}
C {devices/lab_pin.sym} 20 190 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 20 220 0 1 {name=l27 lab=VDD}
T {feeds the NMOS cascode bias} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MB4 W=0.5 L=10 nf=1}
C {devices/lab_pin.sym} 380 190 0 1 {name=l28 lab=VCN}
C {devices/lab_pin.sym} 340 220 0 0 {name=l29 lab=VCN}
C {devices/lab_pin.sym} 380 250 0 1 {name=l30 lab=SCN}
C {devices/lab_pin.sym} 380 220 0 1 {name=l31 lab=VSS}
T {narrow, sets the mirror drain voltage} 300 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 220 0 0 {name=RB2 L=1300 mult=1}
C {devices/lab_pin.sym} 720 190 0 1 {name=l32 lab=SCN}
C {devices/lab_pin.sym} 720 250 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 700 220 0 0 {name=l34 lab=VSS}
T {tracks the R9 drop} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MB5 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l35 lab=VCP}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l36 lab=NB}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l38 lab=VSS}
T {feeds the PMOS cascode bias} 1020 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=MB6 W=0.5 L=4 nf=1}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l39 lab=VCP}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l40 lab=VCP}
C {devices/lab_pin.sym} 1460 190 0 1 {name=l41 lab=SCP}
C {devices/lab_pin.sym} 1460 220 0 1 {name=l42 lab=VDD}
T {narrow, sets the M5 drain voltage} 1380 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 220 0 0 {name=RB3 L=865 mult=1}
C {devices/lab_pin.sym} 1800 190 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1800 250 0 1 {name=l44 lab=SCP}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l45 lab=VSS}
T {tracks the R5 drop} 1740 270 0 0 0.2 0.2 {}
T {Class-AB bias stacks} -80 580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=MB7 W=1 L=2 nf=1}
C {devices/lab_pin.sym} 20 690 0 1 {name=l46 lab=XP}
C {devices/lab_pin.sym} -20 660 0 0 {name=l47 lab=XP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 20 660 0 1 {name=l49 lab=VDD}
T {replica of one MOP finger} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 660 0 0 {name=MB8 W=4 L=0.5 nf=1}
C {devices/lab_pin.sym} 380 690 0 1 {name=l50 lab=VABP}
C {devices/lab_pin.sym} 340 660 0 0 {name=l51 lab=VABP}
C {devices/lab_pin.sym} 380 630 0 1 {name=l52 lab=XP}
C {devices/lab_pin.sym} 380 660 0 1 {name=l53 lab=XP}
T {replica of MAB1} 300 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=MB9 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 740 630 0 1 {name=l54 lab=VABP}
C {devices/lab_pin.sym} 700 660 0 0 {name=l55 lab=NB}
C {devices/lab_pin.sym} 740 690 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 740 660 0 1 {name=l57 lab=VSS}
T {stack current} 660 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=MB10 W=1 L=1 nf=1}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l58 lab=XN}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l59 lab=XN}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l61 lab=VSS}
T {replica of one MON finger} 1020 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 660 0 0 {name=MB11 W=2 L=0.5 nf=1}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l62 lab=VABN}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l63 lab=VABN}
C {devices/lab_pin.sym} 1460 690 0 1 {name=l64 lab=XN}
C {devices/lab_pin.sym} 1460 660 0 1 {name=l65 lab=VSS}
T {replica of MAB2} 1380 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=MB12 W=8 L=4 nf=1}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l66 lab=VABN}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l67 lab=IB}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l69 lab=VDD}
T {stack current} 1740 710 0 0 0.2 0.2 {}
T {Input pairs} -80 1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M1 W=40 L=1 nf=4}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l70 lab=FP1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l71 lab=INN}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l72 lab=TN}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l73 lab=VSS}
T {area for flicker and offset} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1100 0 0 {name=M2 W=40 L=1 nf=4}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l74 lab=FP2}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l75 lab=INP}
C {devices/lab_pin.sym} 380 1130 0 1 {name=l76 lab=TN}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l77 lab=VSS}
T {area for flicker and offset} 300 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1100 0 0 {name=M3 W=80 L=0.75 nf=8}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l78 lab=FN1}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l79 lab=INN}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l80 lab=TP}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l81 lab=TP}
T {area for offset, short for headroom} 660 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1100 0 0 {name=M4 W=80 L=0.75 nf=8}
C {devices/lab_pin.sym} 1100 1130 0 1 {name=l82 lab=FN2}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l83 lab=INP}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l84 lab=TP}
C {devices/lab_pin.sym} 1100 1100 0 1 {name=l85 lab=TP}
T {area for offset, short for headroom} 1020 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=M13 W=12 L=2 nf=6}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l86 lab=TN}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l87 lab=NB}
C {devices/lab_pin.sym} 1460 1130 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1460 1100 0 1 {name=l89 lab=VSS}
T {N tail} 1380 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=M14 W=48 L=4 nf=6}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l90 lab=TP}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l91 lab=IB}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l93 lab=VDD}
T {P tail} 1740 1150 0 0 0.2 0.2 {}
T {Summing stage} -80 1460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M5 W=40 L=4 nf=5}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l94 lab=FP1}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l95 lab=PG}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l96 lab=S5}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l97 lab=VDD}
T {N pair drain plus summing current} -60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1540 0 0 {name=M6 W=40 L=4 nf=5}
C {devices/lab_pin.sym} 380 1570 0 1 {name=l98 lab=FP2}
C {devices/lab_pin.sym} 340 1540 0 0 {name=l99 lab=PG}
C {devices/lab_pin.sym} 380 1510 0 1 {name=l100 lab=S6}
C {devices/lab_pin.sym} 380 1540 0 1 {name=l101 lab=VDD}
T {N pair drain plus summing current} 300 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 1540 0 0 {name=R5 L=173 mult=1}
C {devices/lab_pin.sym} 720 1510 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l103 lab=S5}
C {devices/lab_pin.sym} 700 1540 0 0 {name=l104 lab=VSS}
T {degeneration for noise and offset} 660 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 1540 0 0 {name=R6 L=173 mult=1}
C {devices/lab_pin.sym} 1080 1510 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1080 1570 0 1 {name=l106 lab=S6}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l107 lab=VSS}
T {degeneration for noise and offset} 1020 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1540 0 0 {name=M7 W=6 L=1 nf=1}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l108 lab=MIR}
C {devices/lab_pin.sym} 1420 1540 0 0 {name=l109 lab=VCP}
C {devices/lab_pin.sym} 1460 1510 0 1 {name=l110 lab=FP1}
C {devices/lab_pin.sym} 1460 1540 0 1 {name=l111 lab=VDD}
T {cascode} 1380 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=M8 W=6 L=1 nf=1}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l112 lab=GP}
C {devices/lab_pin.sym} 1780 1540 0 0 {name=l113 lab=VCP}
C {devices/lab_pin.sym} 1820 1510 0 1 {name=l114 lab=FP2}
C {devices/lab_pin.sym} 1820 1540 0 1 {name=l115 lab=VDD}
T {cascode} 1740 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M9 W=8 L=4 nf=1}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l116 lab=FN1}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l117 lab=MIR}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l118 lab=S9}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l119 lab=VSS}
T {area for flicker, low Vdsat} -60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=M10 W=8 L=4 nf=1}
C {devices/lab_pin.sym} 380 1730 0 1 {name=l120 lab=FN2}
C {devices/lab_pin.sym} 340 1760 0 0 {name=l121 lab=MIR}
C {devices/lab_pin.sym} 380 1790 0 1 {name=l122 lab=S10}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l123 lab=VSS}
T {area for flicker, low Vdsat} 300 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 1760 0 0 {name=R9 L=260 mult=1}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l124 lab=S9}
C {devices/lab_pin.sym} 720 1790 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 700 1760 0 0 {name=l126 lab=VSS}
T {degeneration for noise and offset} 660 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 1760 0 0 {name=R10 L=260 mult=1}
C {devices/lab_pin.sym} 1080 1730 0 1 {name=l127 lab=S10}
C {devices/lab_pin.sym} 1080 1790 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l129 lab=VSS}
T {degeneration for noise and offset} 1020 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1760 0 0 {name=M11 W=4 L=2 nf=1}
C {devices/lab_pin.sym} 1460 1730 0 1 {name=l130 lab=MIR}
C {devices/lab_pin.sym} 1420 1760 0 0 {name=l131 lab=VCN}
C {devices/lab_pin.sym} 1460 1790 0 1 {name=l132 lab=FN1}
C {devices/lab_pin.sym} 1460 1760 0 1 {name=l133 lab=VSS}
T {cascode} 1380 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=M12 W=4 L=2 nf=1}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l134 lab=GN}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l135 lab=VCN}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l136 lab=FN2}
C {devices/lab_pin.sym} 1820 1760 0 1 {name=l137 lab=VSS}
T {cascode} 1740 1810 0 0 0.2 0.2 {}
T {Class-AB control} -80 2120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MAB1 W=4 L=0.5 nf=1}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l138 lab=GN}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l139 lab=VABP}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l140 lab=GP}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l141 lab=GP}
T {floating control, half the summing current} -60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 2200 0 0 {name=MAB2 W=2 L=0.5 nf=1}
C {devices/lab_pin.sym} 380 2170 0 1 {name=l142 lab=GP}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l143 lab=VABN}
C {devices/lab_pin.sym} 380 2230 0 1 {name=l144 lab=GN}
C {devices/lab_pin.sym} 380 2200 0 1 {name=l145 lab=VSS}
T {floating control, half the summing current} 300 2250 0 0 0.2 0.2 {}
T {Output} -80 2560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2640 0 0 {name=MOP W=4 L=2 nf=4}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l146 lab=OUT}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l147 lab=GP}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l149 lab=VDD}
T {quiescent current, ratio to MB7} -60 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2640 0 0 {name=MON W=4 L=1 nf=1}
C {devices/lab_pin.sym} 380 2610 0 1 {name=l150 lab=OUT}
C {devices/lab_pin.sym} 340 2640 0 0 {name=l151 lab=GN}
C {devices/lab_pin.sym} 380 2670 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 380 2640 0 1 {name=l153 lab=VSS}
T {quiescent current, ratio to MB10; drawn as four W 1 fingers, nf 1 here: with nf 4 the kit bin fails its own check (Dsub < 0)} 300 2690 0 0 0.2 0.2 {}
T {Compensation} -80 3000 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3080 0 0 {name=CC1 W=17 L=17 MF=1}
C {devices/lab_pin.sym} 0 3050 0 1 {name=l154 lab=OUT}
C {devices/lab_pin.sym} 0 3110 0 1 {name=l155 lab=GP}
T {Miller, GBW with the pairs' gm} -60 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 3080 0 0 {name=CC2 W=17 L=17 MF=1}
C {devices/lab_pin.sym} 360 3050 0 1 {name=l156 lab=OUT}
C {devices/lab_pin.sym} 360 3110 0 1 {name=l157 lab=GN}
T {Miller, GBW with the pairs' gm} 300 3130 0 0 0.2 0.2 {}
