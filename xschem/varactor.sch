v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* varactor.sch          I-MOS varactor pair in deep n-well
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {The deep n-well rides on vctrl with the p-well, so the well junction carries no signal
and the supply does not couple into vctrl. The DNW to substrate junction loads vctrl instead.} -20 -520 0 0 0.2 0.2 {}
T {Side on tp} -20 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -370 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 0 -310 0 0 {name=l2 lab=gp}
T {passes about 0.6 of the tank swing to the gate} 30 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l3 lab=gp}
C {lab_pin.sym} 0 -170 0 0 {name=l4 lab=vvar}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=vss}
T {about 4.6 kohm: gate bias settles in about 12 ns} 30 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.5 W=500 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l6 lab=vctrl}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=gp}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=vctrl}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vctrl}
T {Kvco 40 MHz/V at 1.6 GHz; L 0.5 keeps Q above 300} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 80 0 0 {name=D1 model=model__parasitic__diode_ps2dn area=976 perim=154 spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 0 50 0 0 {name=l11 lab=vctrl}
T {DNW of M1: 16 x 61 um} 30 70 0 0 0.2 0.2 {}
T {Side on tn} 480 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -340 0 0 {name=C2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -370 0 0 {name=l12 lab=tn}
C {lab_pin.sym} 500 -310 0 0 {name=l13 lab=gn}
T {matches C1} 530 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=R2 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -230 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 500 -170 0 0 {name=l15 lab=vvar}
C {lab_pin.sym} 480 -200 0 0 {name=l16 lab=vss}
T {matches R1} 530 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=M2 L=0.5 W=500 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l17 lab=vctrl}
C {lab_pin.sym} 480 -60 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 520 -60 0 1 {name=l19 lab=vctrl}
C {lab_pin.sym} 520 -30 0 1 {name=l20 lab=vctrl}
T {matches M1} 560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 500 80 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=976 perim=154 spiceprefix=X}
C {lab_pin.sym} 500 110 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 500 50 0 0 {name=l22 lab=vctrl}
T {DNW of M2} 530 70 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=tp}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=tn}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=vvar}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
