v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* pfd.sch               Tri-state PFD with delayed reset
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Input buffers} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M61 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=refb}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {trips near vdd / 2: timing at the input crossing, not its slope} 150 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M62 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l5 lab=refb}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=M63 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 920 100 0 0 {name=l10 lab=refb}
C {lab_pin.sym} 960 130 0 1 {name=l11 lab=refi}
C {lab_pin.sym} 960 100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 100 0 0 {name=M64 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l13 lab=refi}
C {lab_pin.sym} 1340 100 0 0 {name=l14 lab=refb}
C {lab_pin.sym} 1380 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1380 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 100 0 0 {name=M65 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1760 100 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 1800 130 0 1 {name=l19 lab=fbb}
C {lab_pin.sym} 1800 100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M66 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l21 lab=fbb}
C {lab_pin.sym} 2180 100 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 2220 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2220 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=M67 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 80 360 0 0 {name=l26 lab=fbb}
C {lab_pin.sym} 120 390 0 1 {name=l27 lab=fbi}
C {lab_pin.sym} 120 360 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 360 0 0 {name=M68 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l29 lab=fbi}
C {lab_pin.sym} 500 360 0 0 {name=l30 lab=fbb}
C {lab_pin.sym} 540 390 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 360 0 1 {name=l32 lab=vss}
T {ref edge stage} -60 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 660 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 80 660 0 0 {name=l34 lab=refi}
C {lab_pin.sym} 120 690 0 1 {name=l35 lab=au}
C {lab_pin.sym} 120 660 0 1 {name=l36 lab=vdd}
T {precharge, any time ref is low} 150 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=M2 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l37 lab=au}
C {lab_pin.sym} 500 660 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 540 690 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l40 lab=vss}
T {weaker than M22: UP ends about 20 ps later, which cancels the pump offset} 570 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 660 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 630 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 920 660 0 0 {name=l42 lab=au}
C {lab_pin.sym} 960 690 0 1 {name=l43 lab=xu}
C {lab_pin.sym} 960 660 0 1 {name=l44 lab=vdd}
T {ends the pulse on reset} 990 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 660 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 630 0 1 {name=l45 lab=xu}
C {lab_pin.sym} 1340 660 0 0 {name=l46 lab=refi}
C {lab_pin.sym} 1380 690 0 1 {name=l47 lab=mu}
C {lab_pin.sym} 1380 660 0 1 {name=l48 lab=vss}
T {edge to output: one discharge} 1410 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 660 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 630 0 1 {name=l49 lab=mu}
C {lab_pin.sym} 1760 660 0 0 {name=l50 lab=au}
C {lab_pin.sym} 1800 690 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1800 660 0 1 {name=l52 lab=vss}
T {ref outputs} -60 770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 960 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 80 960 0 0 {name=l54 lab=xu}
C {lab_pin.sym} 120 990 0 1 {name=l55 lab=yu}
C {lab_pin.sym} 120 960 0 1 {name=l56 lab=vdd}
T {internal, to reset and upb} 150 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l57 lab=yu}
C {lab_pin.sym} 500 960 0 0 {name=l58 lab=xu}
C {lab_pin.sym} 540 990 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 540 960 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 960 0 0 {name=M8 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 920 960 0 0 {name=l62 lab=yu}
C {lab_pin.sym} 960 990 0 1 {name=l63 lab=upb}
C {lab_pin.sym} 960 960 0 1 {name=l64 lab=vdd}
T {drives the pump switch gates} 990 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 960 0 0 {name=M9 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 930 0 1 {name=l65 lab=upb}
C {lab_pin.sym} 1340 960 0 0 {name=l66 lab=yu}
C {lab_pin.sym} 1380 990 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1380 960 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 960 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 930 0 1 {name=l69 lab=xu}
C {lab_pin.sym} 1760 960 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1800 990 0 1 {name=l71 lab=tu}
C {lab_pin.sym} 1800 960 0 1 {name=l72 lab=vss}
T {pass gate: matches the delay of M6} 1830 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 960 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l73 lab=xu}
C {lab_pin.sym} 2180 960 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2220 990 0 1 {name=l75 lab=tu}
C {lab_pin.sym} 2220 960 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1220 0 0 {name=M12 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1190 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 80 1220 0 0 {name=l78 lab=tu}
C {lab_pin.sym} 120 1250 0 1 {name=l79 lab=up}
C {lab_pin.sym} 120 1220 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1220 0 0 {name=M13 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1190 0 1 {name=l81 lab=up}
C {lab_pin.sym} 500 1220 0 0 {name=l82 lab=tu}
C {lab_pin.sym} 540 1250 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 540 1220 0 1 {name=l84 lab=vss}
T {fb edge stage} -60 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1520 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1490 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 80 1520 0 0 {name=l86 lab=fbi}
C {lab_pin.sym} 120 1550 0 1 {name=l87 lab=ad}
C {lab_pin.sym} 120 1520 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1520 0 0 {name=M22 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1490 0 1 {name=l89 lab=ad}
C {lab_pin.sym} 500 1520 0 0 {name=l90 lab=rst}
C {lab_pin.sym} 540 1550 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 540 1520 0 1 {name=l92 lab=vss}
T {wins over the precharge} 570 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1520 0 0 {name=M23 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1490 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 920 1520 0 0 {name=l94 lab=ad}
C {lab_pin.sym} 960 1550 0 1 {name=l95 lab=xd}
C {lab_pin.sym} 960 1520 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1520 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1490 0 1 {name=l97 lab=xd}
C {lab_pin.sym} 1340 1520 0 0 {name=l98 lab=fbi}
C {lab_pin.sym} 1380 1550 0 1 {name=l99 lab=md}
C {lab_pin.sym} 1380 1520 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1520 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1490 0 1 {name=l101 lab=md}
C {lab_pin.sym} 1760 1520 0 0 {name=l102 lab=ad}
C {lab_pin.sym} 1800 1550 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1800 1520 0 1 {name=l104 lab=vss}
T {fb outputs} -60 1630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1820 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1790 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 80 1820 0 0 {name=l106 lab=xd}
C {lab_pin.sym} 120 1850 0 1 {name=l107 lab=yd}
C {lab_pin.sym} 120 1820 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1820 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1790 0 1 {name=l109 lab=yd}
C {lab_pin.sym} 500 1820 0 0 {name=l110 lab=xd}
C {lab_pin.sym} 540 1850 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 540 1820 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1820 0 0 {name=M28 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1790 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 920 1820 0 0 {name=l114 lab=yd}
C {lab_pin.sym} 960 1850 0 1 {name=l115 lab=dnb}
C {lab_pin.sym} 960 1820 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1820 0 0 {name=M29 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1790 0 1 {name=l117 lab=dnb}
C {lab_pin.sym} 1340 1820 0 0 {name=l118 lab=yd}
C {lab_pin.sym} 1380 1850 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1380 1820 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1820 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1790 0 1 {name=l121 lab=xd}
C {lab_pin.sym} 1760 1820 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1800 1850 0 1 {name=l123 lab=td}
C {lab_pin.sym} 1800 1820 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1820 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1790 0 1 {name=l125 lab=xd}
C {lab_pin.sym} 2180 1820 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2220 1850 0 1 {name=l127 lab=td}
C {lab_pin.sym} 2220 1820 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 2080 0 0 {name=M32 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2050 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 80 2080 0 0 {name=l130 lab=td}
C {lab_pin.sym} 120 2110 0 1 {name=l131 lab=dn}
C {lab_pin.sym} 120 2080 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 2080 0 0 {name=M33 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2050 0 1 {name=l133 lab=dn}
C {lab_pin.sym} 500 2080 0 0 {name=l134 lab=td}
C {lab_pin.sym} 540 2110 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 540 2080 0 1 {name=l136 lab=vss}
T {Reset and its delay} -60 2190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2380 0 0 {name=M41 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2350 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 80 2380 0 0 {name=l138 lab=yu}
C {lab_pin.sym} 120 2410 0 1 {name=l139 lab=rn}
C {lab_pin.sym} 120 2380 0 1 {name=l140 lab=vdd}
T {both edges seen} 150 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2380 0 0 {name=M42 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2350 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 500 2380 0 0 {name=l142 lab=yd}
C {lab_pin.sym} 540 2410 0 1 {name=l143 lab=rn}
C {lab_pin.sym} 540 2380 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 2380 0 0 {name=M43 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2350 0 1 {name=l145 lab=rn}
C {lab_pin.sym} 920 2380 0 0 {name=l146 lab=yu}
C {lab_pin.sym} 960 2410 0 1 {name=l147 lab=rm}
C {lab_pin.sym} 960 2380 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2380 0 0 {name=M44 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2350 0 1 {name=l149 lab=rm}
C {lab_pin.sym} 1340 2380 0 0 {name=l150 lab=yd}
C {lab_pin.sym} 1380 2410 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1380 2380 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2380 0 0 {name=M45 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2350 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1760 2380 0 0 {name=l154 lab=rn}
C {lab_pin.sym} 1800 2410 0 1 {name=l155 lab=rst}
C {lab_pin.sym} 1800 2380 0 1 {name=l156 lab=vdd}
T {delay: sets the reset pulse} 1830 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2380 0 0 {name=M46 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2350 0 1 {name=l157 lab=rst}
C {lab_pin.sym} 2180 2380 0 0 {name=l158 lab=rn}
C {lab_pin.sym} 2220 2410 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2220 2380 0 1 {name=l160 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p161 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p162 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p163 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p164 lab=fb}
C {opin.sym} -400 -320 0 0 {name=p165 lab=up}
C {opin.sym} -400 -300 0 0 {name=p166 lab=upb}
C {opin.sym} -400 -280 0 0 {name=p167 lab=dn}
C {opin.sym} -400 -260 0 0 {name=p168 lab=dnb}
