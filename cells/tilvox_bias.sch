v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=IB_AMP1}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=IB_AMP2}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=IB_DAC}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=IB_SERVO}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=IB_SLICER}
T {REFERENCE DIODE} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=8 W=8 nf=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=s0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {8/8 um, area against flicker noise} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 W=30 L=30}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 300 30 0 1 {name=l8 lab=VSS}
T {1.8 pF filters bench noise on the gate line} 320 -10 0 0 0.2 0.2 {}
T {MIRROR OUTPUTS} -20 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=8 W=8 nf=2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=IB_AMP1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 lab=IBIAS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 lab=s1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l14 lab=VSS}
T {copy of M0, 1 uA} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M2 L=8 W=8 nf=2}
C {devices/lab_pin.sym} 220 270 0 1 {name=l15 lab=IB_AMP2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l16 lab=IBIAS}
C {devices/lab_pin.sym} 220 330 0 1 {name=l17 lab=s2}
C {devices/lab_pin.sym} 220 300 0 1 {name=l18 lab=VSS}
T {copy of M0, 1 uA} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M3 L=8 W=8 nf=2}
C {devices/lab_pin.sym} 420 270 0 1 {name=l19 lab=IB_DAC}
C {devices/lab_pin.sym} 380 300 0 0 {name=l20 lab=IBIAS}
C {devices/lab_pin.sym} 420 330 0 1 {name=l21 lab=s3}
C {devices/lab_pin.sym} 420 300 0 1 {name=l22 lab=VSS}
T {copy of M0, 1 uA} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M4 L=8 W=8 nf=2}
C {devices/lab_pin.sym} 620 270 0 1 {name=l23 lab=IB_SERVO}
C {devices/lab_pin.sym} 580 300 0 0 {name=l24 lab=IBIAS}
C {devices/lab_pin.sym} 620 330 0 1 {name=l25 lab=s4}
C {devices/lab_pin.sym} 620 300 0 1 {name=l26 lab=VSS}
T {copy of M0, 1 uA} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M5 L=8 W=8 nf=2}
C {devices/lab_pin.sym} 820 270 0 1 {name=l27 lab=IB_SLICER}
C {devices/lab_pin.sym} 780 300 0 0 {name=l28 lab=IBIAS}
C {devices/lab_pin.sym} 820 330 0 1 {name=l29 lab=s5}
C {devices/lab_pin.sym} 820 300 0 1 {name=l30 lab=VSS}
T {copy of M0, 1 uA} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 160 0 0 {name=R0 L=200}
C {devices/lab_pin.sym} 20 130 0 1 {name=lr0a lab=s0}
C {devices/lab_pin.sym} 20 190 0 1 {name=lr0b lab=VSS}
C {devices/lab_pin.sym} 0 160 0 0 {name=lr0c lab=VSS}
T {200 kOhm, degenerates noise 4x} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 460 0 0 {name=R1 L=200}
C {devices/lab_pin.sym} 20 430 0 1 {name=lr1a lab=s1}
C {devices/lab_pin.sym} 20 490 0 1 {name=lr1b lab=VSS}
C {devices/lab_pin.sym} 0 460 0 0 {name=lr1c lab=VSS}
T {200 kOhm, degenerates noise 4x} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 460 0 0 {name=R2 L=200}
C {devices/lab_pin.sym} 220 430 0 1 {name=lr2a lab=s2}
C {devices/lab_pin.sym} 220 490 0 1 {name=lr2b lab=VSS}
C {devices/lab_pin.sym} 200 460 0 0 {name=lr2c lab=VSS}
T {200 kOhm, degenerates noise 4x} 240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 460 0 0 {name=R3 L=200}
C {devices/lab_pin.sym} 420 430 0 1 {name=lr3a lab=s3}
C {devices/lab_pin.sym} 420 490 0 1 {name=lr3b lab=VSS}
C {devices/lab_pin.sym} 400 460 0 0 {name=lr3c lab=VSS}
T {200 kOhm, degenerates noise 4x} 440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 460 0 0 {name=R4 L=200}
C {devices/lab_pin.sym} 620 430 0 1 {name=lr4a lab=s4}
C {devices/lab_pin.sym} 620 490 0 1 {name=lr4b lab=VSS}
C {devices/lab_pin.sym} 600 460 0 0 {name=lr4c lab=VSS}
T {200 kOhm, degenerates noise 4x} 640 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 460 0 0 {name=R5 L=200}
C {devices/lab_pin.sym} 820 430 0 1 {name=lr5a lab=s5}
C {devices/lab_pin.sym} 820 490 0 1 {name=lr5b lab=VSS}
C {devices/lab_pin.sym} 800 460 0 0 {name=lr5c lab=VSS}
T {200 kOhm, degenerates noise 4x} 840 450 0 0 0.2 0.2 {}
