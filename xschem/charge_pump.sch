v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* charge_pump.sch       Cascoded current-steering charge pump
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Enable and hold inverters} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {logic inverter} 150 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 920 100 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 960 130 0 1 {name=l11 lab=holdb}
C {lab_pin.sym} 960 100 0 1 {name=l12 lab=vdd}
T {logic inverter} 990 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 100 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l13 lab=holdb}
C {lab_pin.sym} 1340 100 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 1380 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1380 100 0 1 {name=l16 lab=vss}
T {Reference, low-voltage cascode input} -60 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l17 lab=icp}
C {lab_pin.sym} 80 400 0 0 {name=l18 lab=en}
C {lab_pin.sym} 120 430 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 120 400 0 1 {name=l20 lab=vss}
T {opens the bias current when off} 150 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 500 400 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} 540 430 0 1 {name=l23 lab=nr2}
C {lab_pin.sym} 540 400 0 1 {name=l24 lab=vss}
T {one unit of the DN cascode} 570 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 400 0 0 {name=M7 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 370 0 1 {name=l25 lab=nr2}
C {lab_pin.sym} 920 400 0 0 {name=l26 lab=en}
C {lab_pin.sym} 960 430 0 1 {name=l27 lab=nr1}
C {lab_pin.sym} 960 400 0 1 {name=l28 lab=vss}
T {copies the switch drop} 990 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=M8 L=1 W=10.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 370 0 1 {name=l29 lab=nr1}
C {lab_pin.sym} 1340 400 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1380 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1380 400 0 1 {name=l32 lab=vss}
T {4 % over one DN unit: Icp = 350 uA at vctrl 0.9 V} 1410 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 400 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 1760 400 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 1800 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1800 400 0 1 {name=l36 lab=vss}
T {mirrors off} 1830 345 0 0 0.2 0.2 {}
T {Cascode and pfet bias} -60 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=M10 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l37 lab=vbpr}
C {lab_pin.sym} 80 700 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 120 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 120 700 0 1 {name=l40 lab=vss}
T {35 uA} 150 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=M11 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 500 700 0 0 {name=l42 lab=vbpr}
C {lab_pin.sym} 540 730 0 1 {name=l43 lab=vbpr}
C {lab_pin.sym} 540 700 0 1 {name=l44 lab=vdd}
T {pfet reference} 570 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 700 0 0 {name=M12 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 670 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 920 700 0 0 {name=l46 lab=vbpr}
C {lab_pin.sym} 960 730 0 1 {name=l47 lab=vbnc}
C {lab_pin.sym} 960 700 0 1 {name=l48 lab=vdd}
T {35 uA} 990 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 700 0 0 {name=M13 L=1 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 670 0 1 {name=l49 lab=vbnc}
C {lab_pin.sym} 1340 700 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 1380 730 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1380 700 0 1 {name=l52 lab=vss}
T {weak diode: DN source Vds near 0.2 V} 1410 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 700 0 0 {name=M14 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 1 {name=l53 lab=vbpc}
C {lab_pin.sym} 1760 700 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1800 730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1800 700 0 1 {name=l56 lab=vss}
T {35 uA} 1830 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=M15 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2180 700 0 0 {name=l58 lab=vbpc}
C {lab_pin.sym} 2220 730 0 1 {name=l59 lab=vbpc}
C {lab_pin.sym} 2220 700 0 1 {name=l60 lab=vdd}
T {UP source Vsd near 0.15 V} 2250 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 960 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 80 960 0 0 {name=l62 lab=en}
C {lab_pin.sym} 120 990 0 1 {name=l63 lab=vbpr}
C {lab_pin.sym} 120 960 0 1 {name=l64 lab=vdd}
T {pfet mirrors off} 150 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 500 960 0 0 {name=l66 lab=en}
C {lab_pin.sym} 540 990 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 540 960 0 1 {name=l68 lab=vdd}
T {UP sources off} 570 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 960 0 0 {name=M18 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l69 lab=vbpf}
C {lab_pin.sym} 920 960 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 960 990 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 960 960 0 1 {name=l72 lab=vss}
T {35 uA} 990 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 960 0 0 {name=M19 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 930 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1340 960 0 0 {name=l74 lab=vbpf}
C {lab_pin.sym} 1380 990 0 1 {name=l75 lab=vbpf}
C {lab_pin.sym} 1380 960 0 1 {name=l76 lab=vdd}
T {bias of the folded cascode} 1410 905 0 0 0.2 0.2 {}
T {Main branch} -60 1070 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1260 0 0 {name=M20 L=0.5 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 80 1260 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 120 1290 0 1 {name=l79 lab=pu}
C {lab_pin.sym} 120 1260 0 1 {name=l80 lab=vdd}
T {UP source, set by the servo} 150 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1260 0 0 {name=M21 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l81 lab=pu}
C {lab_pin.sym} 500 1260 0 0 {name=l82 lab=upb}
C {lab_pin.sym} 540 1290 0 1 {name=l83 lab=pc}
C {lab_pin.sym} 540 1260 0 1 {name=l84 lab=vdd}
T {switch at the source end: full drive at any vctrl} 570 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1260 0 0 {name=M22 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1230 0 1 {name=l85 lab=pu}
C {lab_pin.sym} 920 1260 0 0 {name=l86 lab=up}
C {lab_pin.sym} 960 1290 0 1 {name=l87 lab=pd}
C {lab_pin.sym} 960 1260 0 1 {name=l88 lab=vdd}
T {steers UP to the dump} 990 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1260 0 0 {name=M23 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1230 0 1 {name=l89 lab=pc}
C {lab_pin.sym} 1340 1260 0 0 {name=l90 lab=vbpc}
C {lab_pin.sym} 1380 1290 0 1 {name=l91 lab=vctrl}
C {lab_pin.sym} 1380 1260 0 1 {name=l92 lab=vdd}
T {UP cascode, short: little charge on pc} 1410 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1260 0 0 {name=M24 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1230 0 1 {name=l93 lab=pd}
C {lab_pin.sym} 1760 1260 0 0 {name=l94 lab=vbpc}
C {lab_pin.sym} 1800 1290 0 1 {name=l95 lab=dump}
C {lab_pin.sym} 1800 1260 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1260 0 0 {name=M25 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1230 0 1 {name=l97 lab=vctrl}
C {lab_pin.sym} 2180 1260 0 0 {name=l98 lab=vbnc}
C {lab_pin.sym} 2220 1290 0 1 {name=l99 lab=nc}
C {lab_pin.sym} 2220 1260 0 1 {name=l100 lab=vss}
T {DN cascode, ten units, short like M23} 2250 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1520 0 0 {name=M26 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1490 0 1 {name=l101 lab=dump}
C {lab_pin.sym} 80 1520 0 0 {name=l102 lab=vbnc}
C {lab_pin.sym} 120 1550 0 1 {name=l103 lab=nd}
C {lab_pin.sym} 120 1520 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1520 0 0 {name=M27 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1490 0 1 {name=l105 lab=nc}
C {lab_pin.sym} 500 1520 0 0 {name=l106 lab=dn}
C {lab_pin.sym} 540 1550 0 1 {name=l107 lab=ns}
C {lab_pin.sym} 540 1520 0 1 {name=l108 lab=vss}
T {DN switch} 570 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1520 0 0 {name=M28 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1490 0 1 {name=l109 lab=nd}
C {lab_pin.sym} 920 1520 0 0 {name=l110 lab=dnb}
C {lab_pin.sym} 960 1550 0 1 {name=l111 lab=ns}
C {lab_pin.sym} 960 1520 0 1 {name=l112 lab=vss}
T {steers DN to the dump} 990 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1520 0 0 {name=M29 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1490 0 1 {name=l113 lab=ns}
C {lab_pin.sym} 1340 1520 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 1380 1550 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1380 1520 0 1 {name=l116 lab=vss}
T {DN source, ten units: 350 uA} 1410 1465 0 0 0.2 0.2 {}
T {Gate load balance for the PFD} -60 1630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1820 0 0 {name=M36 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1790 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 80 1820 0 0 {name=l118 lab=up}
C {lab_pin.sym} 120 1850 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 120 1820 0 1 {name=l120 lab=vss}
T {as M27, so up and dn see equal loads} 150 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1820 0 0 {name=M37 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1790 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 500 1820 0 0 {name=l122 lab=upb}
C {lab_pin.sym} 540 1850 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 540 1820 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1820 0 0 {name=M38 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1790 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 920 1820 0 0 {name=l126 lab=dn}
C {lab_pin.sym} 960 1850 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 960 1820 0 1 {name=l128 lab=vdd}
T {as M21} 990 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1820 0 0 {name=M39 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1790 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1340 1820 0 0 {name=l130 lab=dnb}
C {lab_pin.sym} 1380 1850 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1380 1820 0 1 {name=l132 lab=vdd}
T {Replica branch, both switches on} -60 1930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2120 0 0 {name=M30 L=0.5 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2090 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 80 2120 0 0 {name=l134 lab=vbp}
C {lab_pin.sym} 120 2150 0 1 {name=l135 lab=ru}
C {lab_pin.sym} 120 2120 0 1 {name=l136 lab=vdd}
T {copy of M20} 150 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2120 0 0 {name=M31 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2090 0 1 {name=l137 lab=ru}
C {lab_pin.sym} 500 2120 0 0 {name=l138 lab=enb}
C {lab_pin.sym} 540 2150 0 1 {name=l139 lab=rc}
C {lab_pin.sym} 540 2120 0 1 {name=l140 lab=vdd}
T {copy of M21} 570 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2120 0 0 {name=M32 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2090 0 1 {name=l141 lab=rc}
C {lab_pin.sym} 920 2120 0 0 {name=l142 lab=vbpc}
C {lab_pin.sym} 960 2150 0 1 {name=l143 lab=rep}
C {lab_pin.sym} 960 2120 0 1 {name=l144 lab=vdd}
T {copy of M23} 990 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2120 0 0 {name=M33 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2090 0 1 {name=l145 lab=rep}
C {lab_pin.sym} 1340 2120 0 0 {name=l146 lab=vbnc}
C {lab_pin.sym} 1380 2150 0 1 {name=l147 lab=rn}
C {lab_pin.sym} 1380 2120 0 1 {name=l148 lab=vss}
T {copy of M25} 1410 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2120 0 0 {name=M34 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2090 0 1 {name=l149 lab=rn}
C {lab_pin.sym} 1760 2120 0 0 {name=l150 lab=en}
C {lab_pin.sym} 1800 2150 0 1 {name=l151 lab=rs}
C {lab_pin.sym} 1800 2120 0 1 {name=l152 lab=vss}
T {copy of M27} 1830 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2120 0 0 {name=M35 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2090 0 1 {name=l153 lab=rs}
C {lab_pin.sym} 2180 2120 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 2220 2150 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2220 2120 0 1 {name=l156 lab=vss}
T {copy of M29} 2250 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2380 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 2350 0 1 {name=l157 lab=vbp}
C {lab_pin.sym} 100 2410 0 1 {name=l158 lab=rep}
T {Miller capacitor of the servo loop} 150 2325 0 0 0.2 0.2 {}
T {Servo amplifier, rail-to-rail folded cascode} -60 2490 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2680 0 0 {name=M40 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2650 0 1 {name=l159 lab=f1}
C {lab_pin.sym} 80 2680 0 0 {name=l160 lab=rep}
C {lab_pin.sym} 120 2710 0 1 {name=l161 lab=ta}
C {lab_pin.sym} 120 2680 0 1 {name=l162 lab=vss}
T {nfet pair for high vctrl} 150 2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2680 0 0 {name=M41 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2650 0 1 {name=l163 lab=f2}
C {lab_pin.sym} 500 2680 0 0 {name=l164 lab=vctrl}
C {lab_pin.sym} 540 2710 0 1 {name=l165 lab=ta}
C {lab_pin.sym} 540 2680 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 2680 0 0 {name=M42 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2650 0 1 {name=l167 lab=ta}
C {lab_pin.sym} 920 2680 0 0 {name=l168 lab=vbn}
C {lab_pin.sym} 960 2710 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 960 2680 0 1 {name=l170 lab=vss}
T {17.5 uA} 990 2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2680 0 0 {name=M43 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 2650 0 1 {name=l171 lab=tp}
C {lab_pin.sym} 1340 2680 0 0 {name=l172 lab=rep}
C {lab_pin.sym} 1380 2710 0 1 {name=l173 lab=g1}
C {lab_pin.sym} 1380 2680 0 1 {name=l174 lab=tp}
T {pfet pair for low vctrl} 1410 2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 2680 0 0 {name=M44 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 2650 0 1 {name=l175 lab=tp}
C {lab_pin.sym} 1760 2680 0 0 {name=l176 lab=vctrl}
C {lab_pin.sym} 1800 2710 0 1 {name=l177 lab=g2}
C {lab_pin.sym} 1800 2680 0 1 {name=l178 lab=tp}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2680 0 0 {name=M45 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2650 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2180 2680 0 0 {name=l180 lab=vbpr}
C {lab_pin.sym} 2220 2710 0 1 {name=l181 lab=tp}
C {lab_pin.sym} 2220 2680 0 1 {name=l182 lab=vdd}
T {17.5 uA} 2250 2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2940 0 0 {name=M46 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2910 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 80 2940 0 0 {name=l184 lab=vbpr}
C {lab_pin.sym} 120 2970 0 1 {name=l185 lab=f1}
C {lab_pin.sym} 120 2940 0 1 {name=l186 lab=vdd}
T {35 uA} 150 2885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2940 0 0 {name=M47 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2910 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 500 2940 0 0 {name=l188 lab=vbpr}
C {lab_pin.sym} 540 2970 0 1 {name=l189 lab=f2}
C {lab_pin.sym} 540 2940 0 1 {name=l190 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 2940 0 0 {name=M48 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2910 0 1 {name=l191 lab=f1}
C {lab_pin.sym} 920 2940 0 0 {name=l192 lab=vbpf}
C {lab_pin.sym} 960 2970 0 1 {name=l193 lab=o1}
C {lab_pin.sym} 960 2940 0 1 {name=l194 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2940 0 0 {name=M49 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2910 0 1 {name=l195 lab=f2}
C {lab_pin.sym} 1340 2940 0 0 {name=l196 lab=vbpf}
C {lab_pin.sym} 1380 2970 0 1 {name=l197 lab=vbp}
C {lab_pin.sym} 1380 2940 0 1 {name=l198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2940 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2910 0 1 {name=l199 lab=o1}
C {lab_pin.sym} 1760 2940 0 0 {name=l200 lab=vbnc}
C {lab_pin.sym} 1800 2970 0 1 {name=l201 lab=g1}
C {lab_pin.sym} 1800 2940 0 1 {name=l202 lab=vss}
T {as the DN cascode unit} 1830 2885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2940 0 0 {name=M51 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2910 0 1 {name=l203 lab=vbp}
C {lab_pin.sym} 2180 2940 0 0 {name=l204 lab=vbnc}
C {lab_pin.sym} 2220 2970 0 1 {name=l205 lab=g2}
C {lab_pin.sym} 2220 2940 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 3200 0 0 {name=M52 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3170 0 1 {name=l207 lab=g1}
C {lab_pin.sym} 80 3200 0 0 {name=l208 lab=o1}
C {lab_pin.sym} 120 3230 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 120 3200 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 3200 0 0 {name=M53 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3170 0 1 {name=l211 lab=g2}
C {lab_pin.sym} 500 3200 0 0 {name=l212 lab=o1}
C {lab_pin.sym} 540 3230 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 540 3200 0 1 {name=l214 lab=vss}
T {Dump follower} -60 3310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3500 0 0 {name=M55 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3470 0 1 {name=l215 lab=b1}
C {lab_pin.sym} 80 3500 0 0 {name=l216 lab=vctrl}
C {lab_pin.sym} 120 3530 0 1 {name=l217 lab=tb}
C {lab_pin.sym} 120 3500 0 1 {name=l218 lab=vss}
T {holds the dump at vctrl} 150 3445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3500 0 0 {name=M56 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3470 0 1 {name=l219 lab=dump}
C {lab_pin.sym} 500 3500 0 0 {name=l220 lab=dump}
C {lab_pin.sym} 540 3530 0 1 {name=l221 lab=tb}
C {lab_pin.sym} 540 3500 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 3500 0 0 {name=M57 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 3470 0 1 {name=l223 lab=tb}
C {lab_pin.sym} 920 3500 0 0 {name=l224 lab=vbn}
C {lab_pin.sym} 960 3530 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 960 3500 0 1 {name=l226 lab=vss}
T {17.5 uA} 990 3445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 3500 0 0 {name=M58 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 3470 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1340 3500 0 0 {name=l228 lab=b1}
C {lab_pin.sym} 1380 3530 0 1 {name=l229 lab=b1}
C {lab_pin.sym} 1380 3500 0 1 {name=l230 lab=vdd}
T {lvt: keeps M55 saturated} 1410 3445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 3500 0 0 {name=M59 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 3470 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1760 3500 0 0 {name=l232 lab=b1}
C {lab_pin.sym} 1800 3530 0 1 {name=l233 lab=dump}
C {lab_pin.sym} 1800 3500 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 3500 0 0 {name=M60 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 3470 0 1 {name=l235 lab=tq}
C {lab_pin.sym} 2180 3500 0 0 {name=l236 lab=vctrl}
C {lab_pin.sym} 2220 3530 0 1 {name=l237 lab=b2}
C {lab_pin.sym} 2220 3500 0 1 {name=l238 lab=tq}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3760 0 0 {name=M61 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 3730 0 1 {name=l239 lab=tq}
C {lab_pin.sym} 80 3760 0 0 {name=l240 lab=dump}
C {lab_pin.sym} 120 3790 0 1 {name=l241 lab=dump}
C {lab_pin.sym} 120 3760 0 1 {name=l242 lab=tq}
C {sky130_fd_pr/pfet_01v8.sym} 520 3760 0 0 {name=M62 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3730 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 500 3760 0 0 {name=l244 lab=vbpr}
C {lab_pin.sym} 540 3790 0 1 {name=l245 lab=tq}
C {lab_pin.sym} 540 3760 0 1 {name=l246 lab=vdd}
T {17.5 uA} 570 3705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 3760 0 0 {name=M63 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 3730 0 1 {name=l247 lab=b2}
C {lab_pin.sym} 920 3760 0 0 {name=l248 lab=b2}
C {lab_pin.sym} 960 3790 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 960 3760 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3760 0 0 {name=M64 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3730 0 1 {name=l251 lab=dump}
C {lab_pin.sym} 1340 3760 0 0 {name=l252 lab=b2}
C {lab_pin.sym} 1380 3790 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 1380 3760 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 3760 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 3730 0 1 {name=l255 lab=dump}
C {lab_pin.sym} 1780 3790 0 1 {name=l256 lab=vss}
T {absorbs UP/DN imbalance while one is on} 1830 3705 0 0 0.2 0.2 {}
T {Hold switch} -60 3870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4060 0 0 {name=M65 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4030 0 1 {name=l257 lab=vctrl}
C {lab_pin.sym} 80 4060 0 0 {name=l258 lab=hold}
C {lab_pin.sym} 120 4090 0 1 {name=l259 lab=vmid}
C {lab_pin.sym} 120 4060 0 1 {name=l260 lab=vss}
T {band search: vctrl to vmid} 150 4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 4060 0 0 {name=M66 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4030 0 1 {name=l261 lab=vmid}
C {lab_pin.sym} 500 4060 0 0 {name=l262 lab=holdb}
C {lab_pin.sym} 540 4090 0 1 {name=l263 lab=vctrl}
C {lab_pin.sym} 540 4060 0 1 {name=l264 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p265 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p266 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p267 lab=up}
C {ipin.sym} -400 -340 0 0 {name=p268 lab=upb}
C {ipin.sym} -400 -320 0 0 {name=p269 lab=dn}
C {ipin.sym} -400 -300 0 0 {name=p270 lab=dnb}
C {iopin.sym} -400 -280 0 0 {name=p271 lab=vctrl}
C {iopin.sym} -400 -260 0 0 {name=p272 lab=icp}
C {iopin.sym} -400 -240 0 0 {name=p273 lab=vmid}
C {ipin.sym} -400 -220 0 0 {name=p274 lab=hold}
C {ipin.sym} -400 -200 0 0 {name=p275 lab=en}
