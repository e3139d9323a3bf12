v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* amp_det.sch           Tank amplitude detector with clocked comparator
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Peak and references} -1000 -560 0 0 0.4 0.4 {}
T {The threshold is (pk - rf) = (cq - mr), so the tank amplitude is compared with vref - vdd/2 about the tank's own common mode} -1000 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1000 -300 0 0 {name=R1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
T {275 kohm, feeds a gate only} -980 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} -1000 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1000 -270 0 1 {name=l2 lab=mid}
C {lab_pin.sym} -1020 -300 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -1000 -100 0 0 {name=R2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
T {matched to R1} -980 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -1000 -130 0 1 {name=l4 lab=mid}
C {lab_pin.sym} -1000 -70 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -1020 -100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 -300 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {92 kohm, 2 fF on the tank node} -680 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 -330 0 1 {name=l7 lab=tp}
C {lab_pin.sym} -700 -270 0 1 {name=l8 lab=cm}
C {lab_pin.sym} -720 -300 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 -100 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {matched to R3} -680 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 -130 0 1 {name=l10 lab=tn}
C {lab_pin.sym} -700 -70 0 1 {name=l11 lab=cm}
C {lab_pin.sym} -720 -100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 100 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF, 9 ns with R3 and R4 against the 3.2 GHz common mode} -680 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 70 0 1 {name=l13 lab=cm}
C {lab_pin.sym} -700 130 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -300 0 0 {name=R5 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
T {3.6 uA, one unit of sink current} -380 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -400 -270 0 1 {name=l16 lab=nb}
C {lab_pin.sym} -420 -300 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -420 -100 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um long for matched sinks} -380 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -130 0 1 {name=l18 lab=nb}
C {lab_pin.sym} -440 -100 0 0 {name=l19 lab=nb}
C {lab_pin.sym} -400 -70 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -400 -100 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 -300 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um2 for offset, 8 fF on tp with R3} -80 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -330 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -140 -300 0 0 {name=l23 lab=tp}
C {lab_pin.sym} -100 -270 0 1 {name=l24 lab=pk}
C {lab_pin.sym} -100 -300 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 -100 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M2} -80 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -140 -100 0 0 {name=l27 lab=tn}
C {lab_pin.sym} -100 -70 0 1 {name=l28 lab=pk}
C {lab_pin.sym} -100 -100 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 100 0 0 {name=M7 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one unit, droop of about 25 mV/ns on C2} -80 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 70 0 1 {name=l30 lab=pk}
C {lab_pin.sym} -140 100 0 0 {name=l31 lab=nb}
C {lab_pin.sym} -100 130 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -100 100 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 300 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {0.14 pF, so amp_hi falls within 1.5 reference cycles of a 100 mV drop and a gm step takes two. Ripple about 8 mV at 3.2 GHz, which the comparator input filters.} -80 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 270 0 1 {name=l34 lab=pk}
C {lab_pin.sym} -100 330 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M2} 220 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -330 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 160 -300 0 0 {name=l37 lab=vref}
C {lab_pin.sym} 200 -270 0 1 {name=l38 lab=rf}
C {lab_pin.sym} 200 -300 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -100 0 0 {name=M8 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Four units. The higher current density stands in for the extra gate drive that M2 and M3 need in their short conduction at each peak.} 220 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -130 0 1 {name=l40 lab=rf}
C {lab_pin.sym} 160 -100 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 200 -70 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 200 -100 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M2} 520 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -330 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 460 -300 0 0 {name=l45 lab=cm}
C {lab_pin.sym} 500 -270 0 1 {name=l46 lab=cq}
C {lab_pin.sym} 500 -300 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=M9 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one unit} 520 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -130 0 1 {name=l48 lab=cq}
C {lab_pin.sym} 460 -100 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 500 -70 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 500 -100 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M5} 820 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -330 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 760 -300 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 800 -270 0 1 {name=l54 lab=mr}
C {lab_pin.sym} 800 -300 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=M10 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one unit} 820 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -130 0 1 {name=l56 lab=mr}
C {lab_pin.sym} 760 -100 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 800 -70 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 800 -100 0 1 {name=l59 lab=vss}
T {Sums} -1000 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -1000 700 0 0 {name=R6 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
T {137 kohm, 2 uA from the followers at most} -980 690 0 0 0.2 0.2 {}
C {lab_pin.sym} -1000 670 0 1 {name=l60 lab=pk}
C {lab_pin.sym} -1000 730 0 1 {name=l61 lab=x}
C {lab_pin.sym} -1020 700 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 700 0 0 {name=R7 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
T {matched to R6} -680 690 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 670 0 1 {name=l63 lab=mr}
C {lab_pin.sym} -700 730 0 1 {name=l64 lab=x}
C {lab_pin.sym} -720 700 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 700 0 0 {name=R8 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
T {matched to R6} -380 690 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 670 0 1 {name=l66 lab=rf}
C {lab_pin.sym} -400 730 0 1 {name=l67 lab=y}
C {lab_pin.sym} -420 700 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 700 0 0 {name=R9 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
T {matched to R6} -80 690 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 670 0 1 {name=l69 lab=cq}
C {lab_pin.sym} -100 730 0 1 {name=l70 lab=y}
C {lab_pin.sym} -120 700 0 0 {name=l71 lab=vss}
T {Comparator, evaluates while clk is low} -1000 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1020 1100 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {decides within 1.2 ns near threshold} -980 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} -1000 1070 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} -1040 1100 0 0 {name=l73 lab=clk}
C {lab_pin.sym} -1000 1130 0 1 {name=l74 lab=t}
C {lab_pin.sym} -1000 1100 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -720 1100 0 0 {name=M12 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 um2 for offset, pfet for inputs near 0.4 V} -680 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 1070 0 1 {name=l76 lab=t}
C {lab_pin.sym} -740 1100 0 0 {name=l77 lab=x}
C {lab_pin.sym} -700 1130 0 1 {name=l78 lab=a1}
C {lab_pin.sym} -700 1100 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -420 1100 0 0 {name=M13 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to M12} -380 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 1070 0 1 {name=l80 lab=t}
C {lab_pin.sym} -440 1100 0 0 {name=l81 lab=y}
C {lab_pin.sym} -400 1130 0 1 {name=l82 lab=a2}
C {lab_pin.sym} -400 1100 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -720 1300 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small latch, little load on a1} -680 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 1270 0 1 {name=l84 lab=a1}
C {lab_pin.sym} -740 1300 0 0 {name=l85 lab=op}
C {lab_pin.sym} -700 1330 0 1 {name=l86 lab=on}
C {lab_pin.sym} -700 1300 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -420 1300 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to M14} -380 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 1270 0 1 {name=l88 lab=a2}
C {lab_pin.sym} -440 1300 0 0 {name=l89 lab=on}
C {lab_pin.sym} -400 1330 0 1 {name=l90 lab=op}
C {lab_pin.sym} -400 1300 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -720 1500 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {regenerates against M14} -680 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 1470 0 1 {name=l92 lab=on}
C {lab_pin.sym} -740 1500 0 0 {name=l93 lab=op}
C {lab_pin.sym} -700 1530 0 1 {name=l94 lab=vss}
C {lab_pin.sym} -700 1500 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -420 1500 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M16} -380 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 1470 0 1 {name=l96 lab=op}
C {lab_pin.sym} -440 1500 0 0 {name=l97 lab=on}
C {lab_pin.sym} -400 1530 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -400 1500 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 1100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, resets well within 5 ns} -80 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 1070 0 1 {name=l100 lab=a1}
C {lab_pin.sym} -140 1100 0 0 {name=l101 lab=clk}
C {lab_pin.sym} -100 1130 0 1 {name=l102 lab=vss}
C {lab_pin.sym} -100 1100 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 1100 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M18} 220 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1070 0 1 {name=l104 lab=a2}
C {lab_pin.sym} 160 1100 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 200 1130 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 200 1100 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 1300 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M18} -80 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 1270 0 1 {name=l108 lab=on}
C {lab_pin.sym} -140 1300 0 0 {name=l109 lab=clk}
C {lab_pin.sym} -100 1330 0 1 {name=l110 lab=vss}
C {lab_pin.sym} -100 1300 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 1300 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M18} 220 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1270 0 1 {name=l112 lab=op}
C {lab_pin.sym} 160 1300 0 0 {name=l113 lab=clk}
C {lab_pin.sym} 200 1330 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 200 1300 0 1 {name=l115 lab=vss}
T {Output latch} -1000 1700 0 0 0.4 0.4 {}
T {on and op each drive one inverter. A latch gate placed on them directly loads them by its own state and gave 8 mV of hysteresis.} -1000 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1020 1900 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same load on on and op} -980 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} -1000 1870 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} -1040 1900 0 0 {name=l117 lab=on}
C {lab_pin.sym} -1000 1930 0 1 {name=l118 lab=onb}
C {lab_pin.sym} -1000 1900 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1020 2100 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} -980 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} -1000 2070 0 1 {name=l120 lab=onb}
C {lab_pin.sym} -1040 2100 0 0 {name=l121 lab=on}
C {lab_pin.sym} -1000 2130 0 1 {name=l122 lab=vss}
C {lab_pin.sym} -1000 2100 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -720 1900 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to M22} -680 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 1870 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} -740 1900 0 0 {name=l125 lab=op}
C {lab_pin.sym} -700 1930 0 1 {name=l126 lab=opb}
C {lab_pin.sym} -700 1900 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -720 2100 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M23} -680 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 2070 0 1 {name=l128 lab=opb}
C {lab_pin.sym} -740 2100 0 0 {name=l129 lab=op}
C {lab_pin.sym} -700 2130 0 1 {name=l130 lab=vss}
C {lab_pin.sym} -700 2100 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -420 1900 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND latch, set by opb} -380 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 1870 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} -440 1900 0 0 {name=l133 lab=opb}
C {lab_pin.sym} -400 1930 0 1 {name=l134 lab=q}
C {lab_pin.sym} -400 1900 0 1 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -120 1900 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to M26} -80 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 1870 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} -140 1900 0 0 {name=l137 lab=qb}
C {lab_pin.sym} -100 1930 0 1 {name=l138 lab=q}
C {lab_pin.sym} -100 1900 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -420 2100 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series pair, as wide as the pfet} -380 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 2070 0 1 {name=l140 lab=q}
C {lab_pin.sym} -440 2100 0 0 {name=l141 lab=opb}
C {lab_pin.sym} -400 2130 0 1 {name=l142 lab=n1}
C {lab_pin.sym} -400 2100 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -420 2300 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M28} -380 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 2270 0 1 {name=l144 lab=n1}
C {lab_pin.sym} -440 2300 0 0 {name=l145 lab=qb}
C {lab_pin.sym} -400 2330 0 1 {name=l146 lab=vss}
C {lab_pin.sym} -400 2300 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 1900 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND latch, reset by onb} 220 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1870 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 160 1900 0 0 {name=l149 lab=onb}
C {lab_pin.sym} 200 1930 0 1 {name=l150 lab=qb}
C {lab_pin.sym} 200 1900 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 1900 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to M26} 520 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1870 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 460 1900 0 0 {name=l153 lab=q}
C {lab_pin.sym} 500 1930 0 1 {name=l154 lab=qb}
C {lab_pin.sym} 500 1900 0 1 {name=l155 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 180 2100 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M28} 220 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 2070 0 1 {name=l156 lab=qb}
C {lab_pin.sym} 160 2100 0 0 {name=l157 lab=onb}
C {lab_pin.sym} 200 2130 0 1 {name=l158 lab=n2}
C {lab_pin.sym} 200 2100 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 2300 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M28} 220 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 2270 0 1 {name=l160 lab=n2}
C {lab_pin.sym} 160 2300 0 0 {name=l161 lab=q}
C {lab_pin.sym} 200 2330 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 200 2300 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1900 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {light load on q} 820 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1870 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 760 1900 0 0 {name=l165 lab=q}
C {lab_pin.sym} 800 1930 0 1 {name=l166 lab=qi}
C {lab_pin.sym} 800 1900 0 1 {name=l167 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 2100 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 820 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2070 0 1 {name=l168 lab=qi}
C {lab_pin.sym} 760 2100 0 0 {name=l169 lab=q}
C {lab_pin.sym} 800 2130 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 800 2100 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1900 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the route to the logic} 1120 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1870 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 1060 1900 0 0 {name=l173 lab=qi}
C {lab_pin.sym} 1100 1930 0 1 {name=l174 lab=amp_hi}
C {lab_pin.sym} 1100 1900 0 1 {name=l175 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2100 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 1120 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 2070 0 1 {name=l176 lab=amp_hi}
C {lab_pin.sym} 1060 2100 0 0 {name=l177 lab=qi}
C {lab_pin.sym} 1100 2130 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1100 2100 0 1 {name=l179 lab=vss}
C {iopin.sym} -1300 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1300 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -1300 -660 0 0 {name=p3 lab=tp}
C {ipin.sym} -1300 -640 0 0 {name=p4 lab=tn}
C {ipin.sym} -1300 -620 0 0 {name=p5 lab=vref}
C {ipin.sym} -1300 -600 0 0 {name=p6 lab=clk}
C {opin.sym} -1300 -580 0 0 {name=p7 lab=amp_hi}
