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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 L=0.35 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=tn}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=tp}
T {lvt at 0.35 um, the shortest it allows; 2.7x the nfet keeps the pair off balance, so the 2f current reaches the centre tap} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M2 L=0.35 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=tp}
C {lab_pin.sym} 420 -300 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l8 lab=tn}
T {matches M1} 460 -320 0 0 0.2 0.2 {}
T {NMOS pair} -20 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M3 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=tp}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=tn}
C {lab_pin.sym} 20 -100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -70 0 1 {name=l12 lab=ns}
T {lvt: two standard thresholds leave the pair in weak inversion at ss, 1.71 V, -40 C. 60 um keeps the start margin at ss_cold} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=M4 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=tn}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=tp}
C {lab_pin.sym} 420 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=l16 lab=ns}
T {matches M3} 460 -120 0 0 0.2 0.2 {}
T {Source switches} -20 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=ns}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l20 lab=vss}
T {2 um: gm 0 stays below the tank loss at ff_cold, so the trim can find its fall} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M6 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l21 lab=ns}
C {lab_pin.sym} 280 100 0 0 {name=l22 lab=on0}
C {lab_pin.sym} 320 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 130 0 1 {name=l24 lab=vss}
T {trim LSB, 2.5 um fingers} 360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M7 L=0.15 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l25 lab=ns}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=on1}
C {lab_pin.sym} 620 100 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l28 lab=vss}
T {2x LSB} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=0.15 W=40 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l29 lab=ns}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=on2}
C {lab_pin.sym} 920 100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l32 lab=vss}
T {4x LSB} 960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M9 L=0.15 W=80 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l33 lab=ns}
C {lab_pin.sym} 1180 100 0 0 {name=l34 lab=on3}
C {lab_pin.sym} 1220 100 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l36 lab=vss}
T {8x LSB} 1260 80 0 0 0.2 0.2 {}
T {Source node} 1500 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l37 lab=ns}
C {lab_pin.sym} 1500 130 0 1 {name=l38 lab=vss}
T {1.8 pF grounds the nfet sources at 3.2 GHz, so the pair's even-harmonic current reaches the tank's common mode at any gm code. a2 at the centre tap rose from 6.7 to 15.4 mV at ss_hot and gm 3 and fell from 22.0 to 14.8 mV at tt and gm 2. With 3.2 pF tt fell to 11.2 mV (output bench, schematic).} 1540 80 0 0 0.2 0.2 {}
T {Switch gates} -20 220 0 0 0.3 0.3 {}
T {on = en AND gm, so no switch conducts while en is low} -20 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l40 lab=en}
C {lab_pin.sym} 20 340 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l42 lab=off0}
T {NAND2, 1 um: gm is static} 60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l44 lab=gm0}
C {lab_pin.sym} 20 460 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 490 0 1 {name=l46 lab=off0}
T {matches M10} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l47 lab=off0}
C {lab_pin.sym} -20 580 0 0 {name=l48 lab=en}
C {lab_pin.sym} 20 580 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 610 0 1 {name=l50 lab=stack0}
T {1 um: a static load} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l51 lab=stack0}
C {lab_pin.sym} -20 700 0 0 {name=l52 lab=gm0}
C {lab_pin.sym} 20 700 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 730 0 1 {name=l54 lab=vss}
T {matches M12} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 340 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 310 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 430 340 0 0 {name=l56 lab=off0}
C {lab_pin.sym} 470 340 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 470 370 0 1 {name=l58 lab=on0}
T {2 um holds the switch gate at vdd
against the ripple coupled from ns} 510 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 460 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 430 0 1 {name=l59 lab=on0}
C {lab_pin.sym} 430 460 0 0 {name=l60 lab=off0}
C {lab_pin.sym} 470 460 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 470 490 0 1 {name=l62 lab=vss}
T {1 um: keeps the switch off with en low} 510 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 340 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 310 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 980 340 0 0 {name=l64 lab=en}
C {lab_pin.sym} 1020 340 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 370 0 1 {name=l66 lab=off1}
T {as M10} 1060 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 460 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 980 460 0 0 {name=l68 lab=gm1}
C {lab_pin.sym} 1020 460 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 490 0 1 {name=l70 lab=off1}
T {matches M16} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 580 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 550 0 1 {name=l71 lab=off1}
C {lab_pin.sym} 980 580 0 0 {name=l72 lab=en}
C {lab_pin.sym} 1020 580 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1020 610 0 1 {name=l74 lab=stack1}
T {as M12} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l75 lab=stack1}
C {lab_pin.sym} 980 700 0 0 {name=l76 lab=gm1}
C {lab_pin.sym} 1020 700 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1020 730 0 1 {name=l78 lab=vss}
T {matches M18} 1060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 340 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 310 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1430 340 0 0 {name=l80 lab=off1}
C {lab_pin.sym} 1470 340 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1470 370 0 1 {name=l82 lab=on1}
T {as M14} 1510 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 460 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 430 0 1 {name=l83 lab=on1}
C {lab_pin.sym} 1430 460 0 0 {name=l84 lab=off1}
C {lab_pin.sym} 1470 460 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1470 490 0 1 {name=l86 lab=vss}
T {as M15} 1510 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 340 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 310 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1980 340 0 0 {name=l88 lab=en}
C {lab_pin.sym} 2020 340 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2020 370 0 1 {name=l90 lab=off2}
T {as M10} 2060 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 460 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1980 460 0 0 {name=l92 lab=gm2}
C {lab_pin.sym} 2020 460 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2020 490 0 1 {name=l94 lab=off2}
T {matches M22} 2060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 580 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 550 0 1 {name=l95 lab=off2}
C {lab_pin.sym} 1980 580 0 0 {name=l96 lab=en}
C {lab_pin.sym} 2020 580 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2020 610 0 1 {name=l98 lab=stack2}
T {as M12} 2060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l99 lab=stack2}
C {lab_pin.sym} 1980 700 0 0 {name=l100 lab=gm2}
C {lab_pin.sym} 2020 700 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2020 730 0 1 {name=l102 lab=vss}
T {matches M24} 2060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 340 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 310 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2430 340 0 0 {name=l104 lab=off2}
C {lab_pin.sym} 2470 340 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2470 370 0 1 {name=l106 lab=on2}
T {as M14} 2510 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 460 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 430 0 1 {name=l107 lab=on2}
C {lab_pin.sym} 2430 460 0 0 {name=l108 lab=off2}
C {lab_pin.sym} 2470 460 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2470 490 0 1 {name=l110 lab=vss}
T {as M15} 2510 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 340 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 310 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2980 340 0 0 {name=l112 lab=en}
C {lab_pin.sym} 3020 340 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 3020 370 0 1 {name=l114 lab=off3}
T {as M10} 3060 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 460 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 430 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2980 460 0 0 {name=l116 lab=gm3}
C {lab_pin.sym} 3020 460 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 3020 490 0 1 {name=l118 lab=off3}
T {matches M28} 3060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 580 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 550 0 1 {name=l119 lab=off3}
C {lab_pin.sym} 2980 580 0 0 {name=l120 lab=en}
C {lab_pin.sym} 3020 580 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 3020 610 0 1 {name=l122 lab=stack3}
T {as M12} 3060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l123 lab=stack3}
C {lab_pin.sym} 2980 700 0 0 {name=l124 lab=gm3}
C {lab_pin.sym} 3020 700 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 3020 730 0 1 {name=l126 lab=vss}
T {matches M30} 3060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3450 340 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 310 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3430 340 0 0 {name=l128 lab=off3}
C {lab_pin.sym} 3470 340 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 3470 370 0 1 {name=l130 lab=on3}
T {as M14} 3510 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 460 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 430 0 1 {name=l131 lab=on3}
C {lab_pin.sym} 3430 460 0 0 {name=l132 lab=off3}
C {lab_pin.sym} 3470 460 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 3470 490 0 1 {name=l134 lab=vss}
T {as M15} 3510 440 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=tp}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=tn}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=en}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=gm0}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=gm1}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=gm2}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=gm3}
