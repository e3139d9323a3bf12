v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* cap_bank.sch          5-bit binary differential capacitor bank
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {An off switch has its nodes held at vdd through the resistors, so its junctions stay reverse biased by the
full supply and the off capacitance is smallest. Its gate sits at voff near vdd / 2, so no oxide sees more
than vdd - voff plus the tank swing. An on switch has its nodes at von, so the common-mode swing on them
does not add to its gate voltage.} -720 -680 0 0 0.2 0.2 {}
T {Fixed} -420 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=23.25 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -430 0 0 {name=l101 lab=tp}
C {lab_pin.sym} -400 -370 0 0 {name=l102 lab=tn}
T {band 0 reaches 1.64 GHz at every corner and crossing, with the drawn wiring} -420 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -400 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=23.25 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 1 {name=l103 lab=tn}
C {lab_pin.sym} -200 -370 0 1 {name=l104 lab=tp}
T {mirrors C1} -180 -480 0 0 0.2 0.2 {}
T {Bit 0} -20 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C3 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=sa0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=C4 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 1 {name=l3 lab=tn}
C {lab_pin.sym} 200 -370 0 1 {name=l4 lab=sb0}
C {sky130_fd_pr/nfet_01v8.sym} 80 -250 0 0 {name=M1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -280 0 1 {name=l5 lab=sa0}
C {lab_pin.sym} 60 -250 0 0 {name=l6 lab=g0}
C {lab_pin.sym} 100 -220 0 1 {name=l7 lab=sb0}
C {lab_pin.sym} 100 -250 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l9 lab=sa0}
C {lab_pin.sym} 0 -70 0 0 {name=l10 lab=bb0}
C {lab_pin.sym} -20 -100 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=R2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 1 {name=l12 lab=sb0}
C {lab_pin.sym} 200 -70 0 1 {name=l13 lab=bb0}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 50 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 20 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 60 50 0 0 {name=l16 lab=b0}
C {lab_pin.sym} 100 80 0 1 {name=l17 lab=bb0}
C {lab_pin.sym} 100 50 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 180 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 150 0 1 {name=l19 lab=bb0}
C {lab_pin.sym} 60 180 0 0 {name=l20 lab=b0}
C {lab_pin.sym} 100 210 0 1 {name=l21 lab=von}
C {lab_pin.sym} 100 180 0 1 {name=l22 lab=vss}
T {unit step about 10 MHz at 1.6 GHz} -20 -480 0 0 0.2 0.2 {}
T {Ron x C keeps the switch Q near 40} 120 -270 0 0 0.2 0.2 {}
T {about 57 kohm: holds the off node at vdd, with a third of the tank loss of 19 kohm} 20 -40 0 0 0.2 0.2 {}
T {drives only the bias resistors} 120 110 0 0 0.2 0.2 {}
T {Bit 1} 580 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C5 model=cap_mim_m3_1 W=7.5 L=7.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l23 lab=tp}
C {lab_pin.sym} 600 -370 0 0 {name=l24 lab=sa1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=C6 model=cap_mim_m3_1 W=7.5 L=7.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l25 lab=tn}
C {lab_pin.sym} 800 -370 0 1 {name=l26 lab=sb1}
C {sky130_fd_pr/nfet_01v8.sym} 680 -250 0 0 {name=M4 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 1 {name=l27 lab=sa1}
C {lab_pin.sym} 660 -250 0 0 {name=l28 lab=g1}
C {lab_pin.sym} 700 -220 0 1 {name=l29 lab=sb1}
C {lab_pin.sym} 700 -250 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=R3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -130 0 0 {name=l31 lab=sa1}
C {lab_pin.sym} 600 -70 0 0 {name=l32 lab=bb1}
C {lab_pin.sym} 580 -100 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -100 0 0 {name=R4 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -130 0 1 {name=l34 lab=sb1}
C {lab_pin.sym} 800 -70 0 1 {name=l35 lab=bb1}
C {lab_pin.sym} 780 -100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 50 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 20 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 660 50 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 700 80 0 1 {name=l39 lab=bb1}
C {lab_pin.sym} 700 50 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 180 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 150 0 1 {name=l41 lab=bb1}
C {lab_pin.sym} 660 180 0 0 {name=l42 lab=b1}
C {lab_pin.sym} 700 210 0 1 {name=l43 lab=von}
C {lab_pin.sym} 700 180 0 1 {name=l44 lab=vss}
T {2x bit 0} 580 -480 0 0 0.2 0.2 {}
T {Bit 2} 1180 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C7 model=cap_mim_m3_1 W=7.5 L=7.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l45 lab=tp}
C {lab_pin.sym} 1200 -370 0 0 {name=l46 lab=sa2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -400 0 0 {name=C8 model=cap_mim_m3_1 W=7.5 L=7.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 1 {name=l47 lab=tn}
C {lab_pin.sym} 1400 -370 0 1 {name=l48 lab=sb2}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -250 0 0 {name=M7 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 1 {name=l49 lab=sa2}
C {lab_pin.sym} 1260 -250 0 0 {name=l50 lab=g2}
C {lab_pin.sym} 1300 -220 0 1 {name=l51 lab=sb2}
C {lab_pin.sym} 1300 -250 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -100 0 0 {name=R5 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -130 0 0 {name=l53 lab=sa2}
C {lab_pin.sym} 1200 -70 0 0 {name=l54 lab=bb2}
C {lab_pin.sym} 1180 -100 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -100 0 0 {name=R6 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -130 0 1 {name=l56 lab=sb2}
C {lab_pin.sym} 1400 -70 0 1 {name=l57 lab=bb2}
C {lab_pin.sym} 1380 -100 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 50 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 20 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1260 50 0 0 {name=l60 lab=b2}
C {lab_pin.sym} 1300 80 0 1 {name=l61 lab=bb2}
C {lab_pin.sym} 1300 50 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 180 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 150 0 1 {name=l63 lab=bb2}
C {lab_pin.sym} 1260 180 0 0 {name=l64 lab=b2}
C {lab_pin.sym} 1300 210 0 1 {name=l65 lab=von}
C {lab_pin.sym} 1300 180 0 1 {name=l66 lab=vss}
T {4x bit 0} 1180 -480 0 0 0.2 0.2 {}
T {Bit 3} 1780 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -400 0 0 {name=C9 model=cap_mim_m3_1 W=7.5 L=7.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 0 {name=l67 lab=tp}
C {lab_pin.sym} 1800 -370 0 0 {name=l68 lab=sa3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -400 0 0 {name=C10 model=cap_mim_m3_1 W=7.5 L=7.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 1 {name=l69 lab=tn}
C {lab_pin.sym} 2000 -370 0 1 {name=l70 lab=sb3}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -250 0 0 {name=M10 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -280 0 1 {name=l71 lab=sa3}
C {lab_pin.sym} 1860 -250 0 0 {name=l72 lab=g3}
C {lab_pin.sym} 1900 -220 0 1 {name=l73 lab=sb3}
C {lab_pin.sym} 1900 -250 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -100 0 0 {name=R7 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -130 0 0 {name=l75 lab=sa3}
C {lab_pin.sym} 1800 -70 0 0 {name=l76 lab=bb3}
C {lab_pin.sym} 1780 -100 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 -100 0 0 {name=R8 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -130 0 1 {name=l78 lab=sb3}
C {lab_pin.sym} 2000 -70 0 1 {name=l79 lab=bb3}
C {lab_pin.sym} 1980 -100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 50 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 20 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1860 50 0 0 {name=l82 lab=b3}
C {lab_pin.sym} 1900 80 0 1 {name=l83 lab=bb3}
C {lab_pin.sym} 1900 50 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 180 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 150 0 1 {name=l85 lab=bb3}
C {lab_pin.sym} 1860 180 0 0 {name=l86 lab=b3}
C {lab_pin.sym} 1900 210 0 1 {name=l87 lab=von}
C {lab_pin.sym} 1900 180 0 1 {name=l88 lab=vss}
T {8x bit 0} 1780 -480 0 0 0.2 0.2 {}
T {Bit 4} 2380 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -400 0 0 {name=C11 model=cap_mim_m3_1 W=7.5 L=7.5 MF=16 spiceprefix=X}
C {lab_pin.sym} 2400 -430 0 0 {name=l89 lab=tp}
C {lab_pin.sym} 2400 -370 0 0 {name=l90 lab=sa4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -400 0 0 {name=C12 model=cap_mim_m3_1 W=7.5 L=7.5 MF=16 spiceprefix=X}
C {lab_pin.sym} 2600 -430 0 1 {name=l91 lab=tn}
C {lab_pin.sym} 2600 -370 0 1 {name=l92 lab=sb4}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -250 0 0 {name=M13 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -280 0 1 {name=l93 lab=sa4}
C {lab_pin.sym} 2460 -250 0 0 {name=l94 lab=g4}
C {lab_pin.sym} 2500 -220 0 1 {name=l95 lab=sb4}
C {lab_pin.sym} 2500 -250 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -100 0 0 {name=R9 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -130 0 0 {name=l97 lab=sa4}
C {lab_pin.sym} 2400 -70 0 0 {name=l98 lab=bb4}
C {lab_pin.sym} 2380 -100 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 -100 0 0 {name=R10 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -130 0 1 {name=l100 lab=sb4}
C {lab_pin.sym} 2600 -70 0 1 {name=l101 lab=bb4}
C {lab_pin.sym} 2580 -100 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2480 50 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 20 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2460 50 0 0 {name=l104 lab=b4}
C {lab_pin.sym} 2500 80 0 1 {name=l105 lab=bb4}
C {lab_pin.sym} 2500 50 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2480 180 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 150 0 1 {name=l107 lab=bb4}
C {lab_pin.sym} 2460 180 0 0 {name=l108 lab=b4}
C {lab_pin.sym} 2500 210 0 1 {name=l109 lab=von}
C {lab_pin.sym} 2500 180 0 1 {name=l110 lab=vss}
T {16x bit 0} 2380 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 330 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 300 0 1 {name=l201 lab=g0}
C {lab_pin.sym} 60 330 0 0 {name=l202 lab=bb0}
C {lab_pin.sym} 100 360 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 100 330 0 1 {name=l204 lab=vdd}
T {gate driver: on at vdd} 120 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 460 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 430 0 1 {name=l205 lab=g0}
C {lab_pin.sym} 60 460 0 0 {name=l206 lab=bb0}
C {lab_pin.sym} 100 490 0 1 {name=l207 lab=voff}
C {lab_pin.sym} 100 460 0 1 {name=l208 lab=vss}
T {off at voff} 120 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 590 0 0 {name=C13 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 560 0 1 {name=l209 lab=g0}
C {lab_pin.sym} 0 620 0 1 {name=l210 lab=vss}
T {holds the gate against the common-mode swing of sa and sb} 40 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 330 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 300 0 1 {name=l211 lab=g1}
C {lab_pin.sym} 660 330 0 0 {name=l212 lab=bb1}
C {lab_pin.sym} 700 360 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 700 330 0 1 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 460 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 430 0 1 {name=l215 lab=g1}
C {lab_pin.sym} 660 460 0 0 {name=l216 lab=bb1}
C {lab_pin.sym} 700 490 0 1 {name=l217 lab=voff}
C {lab_pin.sym} 700 460 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 590 0 0 {name=C14 model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 560 0 1 {name=l219 lab=g1}
C {lab_pin.sym} 600 620 0 1 {name=l220 lab=vss}
T {2x} 640 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 330 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 300 0 1 {name=l221 lab=g2}
C {lab_pin.sym} 1260 330 0 0 {name=l222 lab=bb2}
C {lab_pin.sym} 1300 360 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1300 330 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 460 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 430 0 1 {name=l225 lab=g2}
C {lab_pin.sym} 1260 460 0 0 {name=l226 lab=bb2}
C {lab_pin.sym} 1300 490 0 1 {name=l227 lab=voff}
C {lab_pin.sym} 1300 460 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 590 0 0 {name=C15 model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1200 560 0 1 {name=l229 lab=g2}
C {lab_pin.sym} 1200 620 0 1 {name=l230 lab=vss}
T {4x} 1240 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 330 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 300 0 1 {name=l231 lab=g3}
C {lab_pin.sym} 1860 330 0 0 {name=l232 lab=bb3}
C {lab_pin.sym} 1900 360 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1900 330 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 460 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 430 0 1 {name=l235 lab=g3}
C {lab_pin.sym} 1860 460 0 0 {name=l236 lab=bb3}
C {lab_pin.sym} 1900 490 0 1 {name=l237 lab=voff}
C {lab_pin.sym} 1900 460 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 590 0 0 {name=C16 model=cap_mim_m3_1 W=5 L=5 MF=8 spiceprefix=X}
C {lab_pin.sym} 1800 560 0 1 {name=l239 lab=g3}
C {lab_pin.sym} 1800 620 0 1 {name=l240 lab=vss}
T {8x} 1840 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 330 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 300 0 1 {name=l241 lab=g4}
C {lab_pin.sym} 2460 330 0 0 {name=l242 lab=bb4}
C {lab_pin.sym} 2500 360 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 2500 330 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2480 460 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 430 0 1 {name=l245 lab=g4}
C {lab_pin.sym} 2460 460 0 0 {name=l246 lab=bb4}
C {lab_pin.sym} 2500 490 0 1 {name=l247 lab=voff}
C {lab_pin.sym} 2500 460 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 590 0 0 {name=C17 model=cap_mim_m3_1 W=5 L=5 MF=16 spiceprefix=X}
C {lab_pin.sym} 2400 560 0 1 {name=l249 lab=g4}
C {lab_pin.sym} 2400 620 0 1 {name=l250 lab=vss}
T {16x} 2440 535 0 0 0.2 0.2 {}
T {Switch gate levels} -420 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -400 950 0 0 {name=R11 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 920 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} -400 980 0 1 {name=l252 lab=voff}
C {lab_pin.sym} -420 950 0 0 {name=l253 lab=vss}
T {voff = 0.55 vdd, 10 uA} -350 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 950 0 0 {name=R12 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 920 0 1 {name=l254 lab=voff}
C {lab_pin.sym} 20 980 0 1 {name=l255 lab=von}
C {lab_pin.sym} 0 950 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 950 0 0 {name=R13 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 920 0 1 {name=l257 lab=von}
C {lab_pin.sym} 440 980 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 420 950 0 0 {name=l259 lab=vss}
T {von = 0.06 vdd} 490 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 950 0 0 {name=C18 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 920 0 1 {name=l260 lab=voff}
C {lab_pin.sym} 860 980 0 1 {name=l261 lab=vss}
T {0.2 pF} 910 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 950 0 0 {name=C19 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 920 0 1 {name=l262 lab=von}
C {lab_pin.sym} 1280 980 0 1 {name=l263 lab=vss}
T {0.2 pF} 1330 895 0 0 0.2 0.2 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=tp}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=tn}
C {ipin.sym} -700 -360 0 0 {name=p3 lab=b0}
C {ipin.sym} -700 -340 0 0 {name=p4 lab=b1}
C {ipin.sym} -700 -320 0 0 {name=p5 lab=b2}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=b3}
C {ipin.sym} -700 -280 0 0 {name=p7 lab=b4}
C {iopin.sym} -700 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -240 0 0 {name=p9 lab=vss}
