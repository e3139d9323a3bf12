v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* vco_core.sch          Tailless cross-coupled pair with gm switches
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {PMOS pair} -20 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=175 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=tn}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=tp}
T {2.5x the nfet: tank common mode near vdd/2} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M2 L=0.15 W=175 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=tp}
C {lab_pin.sym} 420 -300 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l8 lab=tn}
T {matches M1} 460 -320 0 0 0.2 0.2 {}
T {NMOS pair} -20 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=70 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=tp}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=tn}
C {lab_pin.sym} 20 -100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -70 0 1 {name=l12 lab=ns}
T {starts band 31 at ss_hot; wide for gm per mA} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M4 L=0.15 W=70 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=tn}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=tp}
C {lab_pin.sym} 420 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=l16 lab=ns}
T {matches M3} 460 -120 0 0 0.2 0.2 {}
T {Source switches} -20 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M5 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=ns}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l20 lab=vss}
T {alone stays below 0.5 V peak at ff_cold} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M6 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l21 lab=ns}
C {lab_pin.sym} 280 100 0 0 {name=l22 lab=gm0}
C {lab_pin.sym} 320 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 130 0 1 {name=l24 lab=vss}
T {trim LSB, 2.5 um fingers} 360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M7 L=0.15 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l25 lab=ns}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=gm1}
C {lab_pin.sym} 620 100 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l28 lab=vss}
T {2x LSB} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=0.15 W=40 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l29 lab=ns}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=gm2}
C {lab_pin.sym} 920 100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l32 lab=vss}
T {4x LSB} 960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M9 L=0.15 W=80 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l33 lab=ns}
C {lab_pin.sym} 1180 100 0 0 {name=l34 lab=gm3}
C {lab_pin.sym} 1220 100 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l36 lab=vss}
T {8x LSB} 1260 80 0 0 0.2 0.2 {}
T {Source node} 1500 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l37 lab=ns}
C {lab_pin.sym} 1500 130 0 1 {name=l38 lab=vss}
T {1.8 pF grounds the nfet sources at 3.2 GHz, so the pair's even-harmonic current reaches the tank's common mode at any gm code. a2 at the centre tap rose from 6.7 to 15.4 mV at ss_hot and gm 3 and fell from 22.0 to 14.8 mV at tt and gm 2. With 3.2 pF tt fell to 11.2 mV (output bench, schematic).} 1540 80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=tp}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=tn}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=en}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=gm0}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=gm1}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=gm2}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=gm3}
