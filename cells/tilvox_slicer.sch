v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB0 L=2 W=8 nf=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {IB diode, 1 uA, IB near 0.5 V at ss_cold} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPB1 L=2 W=4 nf=1}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=NBIAS}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
T {half of IB} 300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNB0 L=8 W=2 nf=1}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=NBIAS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=NBIAS}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {tail reference} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNT L=8 W=4 nf=2}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=NBIAS}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
T {tail 1 uA} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=1.2 W=20 nf=4}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=NA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {weak inversion, hysteresis n UT ln(5/3)} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MN2 L=1.2 W=20 nf=4}
C {devices/lab_pin.sym} 280 170 0 1 {name=l21 lab=NB}
C {devices/lab_pin.sym} 240 200 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 280 230 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 280 200 0 1 {name=l24 lab=VSS}
T {matched to MN1, area for offset and Cin} 300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MP3 L=12 W=9 nf=3}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=NA}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=NA}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=VDD}
T {long load, little referred offset} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=MP4 L=12 W=9 nf=3}
C {devices/lab_pin.sym} 280 370 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 240 400 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 280 430 0 1 {name=l31 lab=NB}
C {devices/lab_pin.sym} 280 400 0 1 {name=l32 lab=VDD}
T {matched to MP3} 300 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 400 0 0 {name=MP5 L=12 W=15 nf=5}
C {devices/lab_pin.sym} 540 370 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 500 400 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 540 430 0 1 {name=l35 lab=NA}
C {devices/lab_pin.sym} 540 400 0 1 {name=l36 lab=VDD}
T {cross-coupled, 5 of 3 fingers} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 400 0 0 {name=MP6 L=12 W=15 nf=5}
C {devices/lab_pin.sym} 800 370 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 760 400 0 0 {name=l38 lab=NA}
C {devices/lab_pin.sym} 800 430 0 1 {name=l39 lab=NB}
C {devices/lab_pin.sym} 800 400 0 1 {name=l40 lab=VDD}
T {matched to MP5} 820 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP7 L=12 W=9 nf=3}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=NA}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=NX}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=VDD}
T {copy of MP3} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 600 0 0 {name=MP8 L=12 W=9 nf=3}
C {devices/lab_pin.sym} 280 570 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 240 600 0 0 {name=l46 lab=NB}
C {devices/lab_pin.sym} 280 630 0 1 {name=l47 lab=NY}
C {devices/lab_pin.sym} 280 600 0 1 {name=l48 lab=VDD}
T {copy of MP4} 300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MN9 L=4 W=1 nf=1}
C {devices/lab_pin.sym} 540 570 0 1 {name=l49 lab=NY}
C {devices/lab_pin.sym} 500 600 0 0 {name=l50 lab=NY}
C {devices/lab_pin.sym} 540 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 540 600 0 1 {name=l52 lab=VSS}
T {output mirror} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MN10 L=4 W=1 nf=1}
C {devices/lab_pin.sym} 800 570 0 1 {name=l53 lab=NX}
C {devices/lab_pin.sym} 760 600 0 0 {name=l54 lab=NY}
C {devices/lab_pin.sym} 800 630 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 800 600 0 1 {name=l56 lab=VSS}
T {output mirror} 820 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MN11 L=0.5 W=0.5 nf=1}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l57 lab=NZ}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l58 lab=NX}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l60 lab=VSS}
T {slow inverter, little shoot-through} 1080 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MP11 L=0.5 W=1 nf=1}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l62 lab=NX}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l63 lab=NZ}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l64 lab=VDD}
T {slow inverter} 1340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MN12 L=0.15 W=0.65 nf=1}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l65 lab=OUT}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l66 lab=NZ}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l68 lab=VSS}
T {drives buf_1 and 10 fF} 1600 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=MP12 L=0.15 W=1.3 nf=1}
C {devices/lab_pin.sym} 1840 570 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l70 lab=NZ}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l72 lab=VDD}
T {drives buf_1 and 10 fF} 1860 590 0 0 0.2 0.2 {}
