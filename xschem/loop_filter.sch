v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* loop_filter.sch       Second-order passive loop filter
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {R1, 9.75 kohm: one unit, then two in parallel} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=R1 W=1.41 L=27.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=r1a}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=vss}
T {6.5 kohm, the unit of the bias icp resistor} 150 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 100 0 0 {name=R2 W=1.41 L=27.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l4 lab=r1a}
C {lab_pin.sym} 520 130 0 1 {name=l5 lab=zero}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=vss}
T {same unit, in parallel with R3} 570 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 100 0 0 {name=R3 W=1.41 L=27.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 940 70 0 1 {name=l7 lab=r1a}
C {lab_pin.sym} 940 130 0 1 {name=l8 lab=zero}
C {lab_pin.sym} 920 100 0 0 {name=l9 lab=vss}
T {same unit, in parallel with R2} 990 45 0 0 0.2 0.2 {}
T {C1, with C2 left to the varactor} -60 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=C1 model=cap_mim_m3_1 W=28.1 L=28.1 MF=80 spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l10 lab=zero}
C {lab_pin.sym} 100 430 0 1 {name=l11 lab=vss}
T {80 x 1.6 pF = 128 pF, 18 times the 7 pF that the varactor puts on vctrl, for about 1 dB of peaking} 150 345 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p14 lab=vctrl}
C {iopin.sym} -400 -380 0 0 {name=p15 lab=vss}
