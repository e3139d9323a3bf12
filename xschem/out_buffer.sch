v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* out_buffer.sch        Clock buffer from the TIA into 30 fF
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {LVT devices in the signal path, as in the TIA, so the first stage still has gain at ss and -40 C.} -300 -560 0 0 0.2 0.2 {}
T {Each gain stage drives a shunt-feedback stage, whose low input resistance keeps the gain stage's pole above 3.2 GHz. With plain inverters the path gained 11 dB more at 1.6 GHz than at 3.2 GHz at ss_hot, and the fundamental at ck_out followed.} -300 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF blocks the TIA output level, so the first stage sets its own trip point} -280 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -30 0 1 {name=l1 lab=g1}
C {lab_pin.sym} -300 30 0 1 {name=l2 lab=in}
C {sky130_fd_pr/res_high_po.sym} -100 -200 0 0 {name=R1 W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
T {21 kohm self-bias, a light load at 3.2 GHz} -80 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -230 0 1 {name=l3 lab=g1}
C {lab_pin.sym} -100 -170 0 1 {name=l4 lab=m1}
C {lab_pin.sym} -120 -200 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M2 L=0.35 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2.25 times the nfet in every signal stage} 40 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=g1}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=m1}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M1 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {gain stage} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=m1}
C {lab_pin.sym} -20 160 0 0 {name=l11 lab=g1}
C {lab_pin.sym} 20 190 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R2 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
T {0.96 kohm shunt feedback} 220 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -230 0 1 {name=l14 lab=m1}
C {lab_pin.sym} 200 -170 0 1 {name=l15 lab=m2}
C {lab_pin.sym} 180 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M4 L=0.35 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches M2} 340 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=m1}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=m2}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 160 0 0 {name=M3 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M1} 340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 130 0 1 {name=l21 lab=m2}
C {lab_pin.sym} 280 160 0 0 {name=l22 lab=m1}
C {lab_pin.sym} 320 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, so the duty loop below acts on this stage alone} 520 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 1 {name=l25 lab=g3}
C {lab_pin.sym} 500 30 0 1 {name=l26 lab=m2}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=R3 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
T {4.6 kohm, a pole well above the loop's crossing} 720 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -230 0 1 {name=l27 lab=o3}
C {lab_pin.sym} 700 -170 0 1 {name=l28 lab=g3}
C {lab_pin.sym} 680 -200 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M6 L=0.35 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {gain stage} 840 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=g3}
C {lab_pin.sym} 820 30 0 1 {name=l32 lab=m3}
C {lab_pin.sym} 820 0 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 160 0 0 {name=M5 L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {gain stage} 840 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 130 0 1 {name=l34 lab=m3}
C {lab_pin.sym} 780 160 0 0 {name=l35 lab=g3}
C {lab_pin.sym} 820 190 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 820 160 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=R4 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
T {0.96 kohm shunt feedback} 1020 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -230 0 1 {name=l38 lab=m3}
C {lab_pin.sym} 1000 -170 0 1 {name=l39 lab=m4}
C {lab_pin.sym} 980 -200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=M8 L=0.35 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches M6} 1140 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l42 lab=m3}
C {lab_pin.sym} 1120 30 0 1 {name=l43 lab=m4}
C {lab_pin.sym} 1120 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 160 0 0 {name=M7 L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M5} 1140 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 130 0 1 {name=l45 lab=m4}
C {lab_pin.sym} 1080 160 0 0 {name=l46 lab=m3}
C {lab_pin.sym} 1120 190 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 160 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M10 L=0.35 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {output stage} 1440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=m4}
C {lab_pin.sym} 1420 30 0 1 {name=l51 lab=out}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 160 0 0 {name=M9 L=0.15 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {drives 30 fF} 1440 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 130 0 1 {name=l53 lab=out}
C {lab_pin.sym} 1380 160 0 0 {name=l54 lab=m4}
C {lab_pin.sym} 1420 190 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1420 160 0 1 {name=l56 lab=vss}
T {Duty loop} 500 500 0 0 0.4 0.4 {}
T {The centre tap is no sine: a4 is 35 to 70 % of a2, and sliced at its mean it gives 38 to 60 % duty over the corners. Biased from the average of ck_out alone, this stage held the duty near its own trip point over vdd, 43.4 % at ff_cold. An amplifier now compares the average of ck_out with vdd/2 and sets the bias of M5 and M6.} 500 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R5 W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
T {21 kohm} 620 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 770 0 1 {name=l57 lab=out}
C {lab_pin.sym} 600 830 0 1 {name=l58 lab=f3}
C {lab_pin.sym} 580 800 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {0.14 pF, 3 ns with R5, ripple about 35 mV} 820 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 770 0 1 {name=l60 lab=f3}
C {lab_pin.sym} 800 830 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=R6 W=0.35 L=102 model=res_high_po spiceprefix=X mult=1}
T {94 kohm} 1020 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 770 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1000 830 0 1 {name=l63 lab=h3}
C {lab_pin.sym} 980 800 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=R7 W=0.35 L=98 model=res_high_po spiceprefix=X mult=1}
T {0.49 vdd, which centres the duty at vdd/2 over the corners} 1220 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 770 0 1 {name=l65 lab=h3}
C {lab_pin.sym} 1200 830 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1100 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {long for offset, 2 um2} 640 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1070 0 1 {name=l68 lab=da}
C {lab_pin.sym} 580 1100 0 0 {name=l69 lab=f3}
C {lab_pin.sym} 620 1130 0 1 {name=l70 lab=t3}
C {lab_pin.sym} 620 1100 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1100 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M11} 940 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1070 0 1 {name=l72 lab=o3}
C {lab_pin.sym} 880 1100 0 0 {name=l73 lab=h3}
C {lab_pin.sym} 920 1130 0 1 {name=l74 lab=t3}
C {lab_pin.sym} 920 1100 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 1350 0 0 {name=R8 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
T {23 kohm tail} 770 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 1320 0 1 {name=l76 lab=t3}
C {lab_pin.sym} 750 1380 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 730 1350 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M13 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror} 640 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l80 lab=da}
C {lab_pin.sym} 620 930 0 1 {name=l81 lab=da}
C {lab_pin.sym} 620 900 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M14 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M13} 940 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l84 lab=da}
C {lab_pin.sym} 920 930 0 1 {name=l85 lab=o3}
C {lab_pin.sym} 920 900 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1100 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF, the dominant pole. The loop settles in about 40 ns.} 1120 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1070 0 1 {name=l87 lab=o3}
C {lab_pin.sym} 1100 1130 0 1 {name=l88 lab=vss}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -160 0 0 {name=p3 lab=in}
C {opin.sym} -500 -140 0 0 {name=p4 lab=out}
