v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bias.sch              Beta-multiplier bias and loop references
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Enable} -60 -90 0 0 0.3 0.3 {}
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
T {Beta multiplier, 10 uA} -60 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 80 400 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 120 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l12 lab=vss}
T {unit} 150 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M4 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 500 400 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 540 430 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 540 400 0 1 {name=l16 lab=vss}
T {four units} 570 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 400 0 0 {name=R1 W=1.41 L=29 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 940 370 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 940 430 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l19 lab=vss}
T {sets 10 uA at tt} 990 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 400 0 0 {name=M5 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 370 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1340 400 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1380 430 0 1 {name=l22 lab=nb}
C {lab_pin.sym} 1380 400 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1780 400 0 0 {name=M6 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1760 400 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 1800 430 0 1 {name=l26 lab=pb}
C {lab_pin.sym} 1800 400 0 1 {name=l27 lab=vdd}
T {Start-up and disable} -60 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=M7 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 80 700 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 120 730 0 1 {name=l30 lab=st}
C {lab_pin.sym} 120 700 0 1 {name=l31 lab=vdd}
T {weak pull-up, well under 1 uA} 150 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l32 lab=st}
C {lab_pin.sym} 500 700 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 540 730 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 540 700 0 1 {name=l35 lab=vss}
T {releases the kick once running} 570 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 700 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 670 0 1 {name=l36 lab=pb}
C {lab_pin.sym} 920 700 0 0 {name=l37 lab=st}
C {lab_pin.sym} 960 730 0 1 {name=l38 lab=nb}
C {lab_pin.sym} 960 700 0 1 {name=l39 lab=vss}
T {kick} 990 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 700 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 670 0 1 {name=l40 lab=nb}
C {lab_pin.sym} 1340 700 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 1380 730 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1380 700 0 1 {name=l43 lab=vss}
T {off} 1410 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 700 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1760 700 0 0 {name=l45 lab=en}
C {lab_pin.sym} 1800 730 0 1 {name=l46 lab=pb}
C {lab_pin.sym} 1800 700 0 1 {name=l47 lab=vdd}
T {off} 1830 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l48 lab=st}
C {lab_pin.sym} 2180 700 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 2220 730 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2220 700 0 1 {name=l51 lab=vss}
T {off} 2250 645 0 0 0.2 0.2 {}
T {Spare output} -60 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=M13 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 80 1000 0 0 {name=l53 lab=pb}
C {lab_pin.sym} 120 1030 0 1 {name=l54 lab=ibias}
C {lab_pin.sym} 120 1000 0 1 {name=l55 lab=vdd}
T {10 uA sourced, unloaded for now} 150 945 0 0 0.2 0.2 {}
T {Reference string} -60 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 1300 0 0 {name=R2 W=1.41 L=85.6 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 100 1270 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 100 1330 0 1 {name=l57 lab=vref}
C {lab_pin.sym} 80 1300 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1300 0 0 {name=R3 W=1.41 L=107.4 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l59 lab=vref}
C {lab_pin.sym} 520 1330 0 1 {name=l60 lab=vmid}
C {lab_pin.sym} 500 1300 0 0 {name=l61 lab=vss}
T {vref = vmid + 0.5 V at tt} 570 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1300 0 0 {name=R4 W=1.41 L=109.2 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 940 1270 0 1 {name=l62 lab=vmid}
C {lab_pin.sym} 940 1330 0 1 {name=l63 lab=vx}
C {lab_pin.sym} 920 1300 0 0 {name=l64 lab=vss}
T {vmid = vdd / 2} 990 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1300 0 0 {name=R5 W=1.41 L=83.77 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1360 1270 0 1 {name=l65 lab=vx}
C {lab_pin.sym} 1360 1330 0 1 {name=l66 lab=sb}
C {lab_pin.sym} 1340 1300 0 0 {name=l67 lab=vss}
T {vx = 0.2174 vdd: 20 uA in R6 to R8} 1410 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1300 0 0 {name=M14 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 1 {name=l68 lab=sb}
C {lab_pin.sym} 1760 1300 0 0 {name=l69 lab=en}
C {lab_pin.sym} 1800 1330 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1800 1300 0 1 {name=l71 lab=vss}
T {off: the string rises to vdd, so M16 and M17 are off} 1830 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1300 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 1270 0 1 {name=l72 lab=vmid}
C {lab_pin.sym} 2200 1330 0 1 {name=l73 lab=vss}
T {1 pF} 2250 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1560 0 0 {name=C2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1530 0 1 {name=l74 lab=vref}
C {lab_pin.sym} 100 1590 0 1 {name=l75 lab=vss}
T {1 pF} 150 1505 0 0 0.2 0.2 {}
T {Pump current: vx across a copy of R1 of the filter} -60 1670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1860 0 0 {name=M15 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1830 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 80 1860 0 0 {name=l77 lab=pb}
C {lab_pin.sym} 120 1890 0 1 {name=l78 lab=ot}
C {lab_pin.sym} 120 1860 0 1 {name=l79 lab=vdd}
T {10 uA tail} 150 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1860 0 0 {name=M16 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1830 0 1 {name=l80 lab=ot}
C {lab_pin.sym} 500 1860 0 0 {name=l81 lab=xr}
C {lab_pin.sym} 540 1890 0 1 {name=l82 lab=od}
C {lab_pin.sym} 540 1860 0 1 {name=l83 lab=vdd}
T {lvt pair: input near 0.4 V} 570 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1860 0 0 {name=M17 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1830 0 1 {name=l84 lab=ot}
C {lab_pin.sym} 920 1860 0 0 {name=l85 lab=vx}
C {lab_pin.sym} 960 1890 0 1 {name=l86 lab=og}
C {lab_pin.sym} 960 1860 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1860 0 0 {name=M18 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1830 0 1 {name=l88 lab=od}
C {lab_pin.sym} 1340 1860 0 0 {name=l89 lab=od}
C {lab_pin.sym} 1380 1890 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1380 1860 0 1 {name=l91 lab=vss}
T {wide: od near og, little offset} 1410 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1860 0 0 {name=M19 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1830 0 1 {name=l92 lab=og}
C {lab_pin.sym} 1760 1860 0 0 {name=l93 lab=od}
C {lab_pin.sym} 1800 1890 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1800 1860 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1860 0 0 {name=M20 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1830 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 2180 1860 0 0 {name=l97 lab=og}
C {lab_pin.sym} 2220 1890 0 1 {name=l98 lab=xr}
C {lab_pin.sym} 2220 1860 0 1 {name=l99 lab=vdd}
T {20 uA into R6 to R8} 2250 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2120 0 0 {name=M21 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2090 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 80 2120 0 0 {name=l101 lab=og}
C {lab_pin.sym} 120 2150 0 1 {name=l102 lab=icp}
C {lab_pin.sym} 120 2120 0 1 {name=l103 lab=vdd}
T {icp: 20 uA sourced into the pump} 150 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2120 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2090 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 500 2120 0 0 {name=l105 lab=en}
C {lab_pin.sym} 540 2150 0 1 {name=l106 lab=og}
C {lab_pin.sym} 540 2120 0 1 {name=l107 lab=vdd}
T {off} 570 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 2120 0 0 {name=C3 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 2090 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 940 2150 0 1 {name=l109 lab=og}
T {dominant pole of the loop} 990 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 2120 0 0 {name=R6 W=1.41 L=27.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1360 2090 0 1 {name=l110 lab=xr}
C {lab_pin.sym} 1360 2150 0 1 {name=l111 lab=rb1}
C {lab_pin.sym} 1340 2120 0 0 {name=l112 lab=vss}
T {as each segment of R1 of the filter} 1410 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 2120 0 0 {name=R7 W=1.41 L=27.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1780 2090 0 1 {name=l113 lab=rb1}
C {lab_pin.sym} 1780 2150 0 1 {name=l114 lab=rb2}
C {lab_pin.sym} 1760 2120 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 2120 0 0 {name=R8 W=1.41 L=27.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2200 2090 0 1 {name=l116 lab=rb2}
C {lab_pin.sym} 2200 2150 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2180 2120 0 0 {name=l118 lab=vss}
T {Varactor bias replica, deep n-well} -60 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2420 0 0 {name=M23 L=2 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2390 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 80 2420 0 0 {name=l120 lab=pb}
C {lab_pin.sym} 120 2450 0 1 {name=l121 lab=vvar}
C {lab_pin.sym} 120 2420 0 1 {name=l122 lab=vdd}
T {1.3 uA: M24 near its threshold} 150 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2420 0 0 {name=M24 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2390 0 1 {name=l123 lab=vvar}
C {lab_pin.sym} 500 2420 0 0 {name=l124 lab=vvar}
C {lab_pin.sym} 540 2450 0 1 {name=l125 lab=vmid}
C {lab_pin.sym} 540 2420 0 1 {name=l126 lab=vmid}
T {length of the varactor} 570 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2420 0 0 {name=M25 L=1.05 W=0.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2390 0 1 {name=l127 lab=vmid}
C {lab_pin.sym} 920 2420 0 0 {name=l128 lab=nb}
C {lab_pin.sym} 960 2450 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 960 2420 0 1 {name=l130 lab=vss}
T {takes that current back out of vmid} 990 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 2420 0 0 {name=C4 model=cap_mim_m3_1 W=22.4 L=22.4 MF=2 spiceprefix=X}
C {lab_pin.sym} 1360 2390 0 1 {name=l131 lab=vvar}
C {lab_pin.sym} 1360 2450 0 1 {name=l132 lab=vss}
T {2 pF: the tank bias resistors feed this node} 1410 2365 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p133 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p134 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p135 lab=en}
C {opin.sym} -400 -340 0 0 {name=p136 lab=ibias}
C {opin.sym} -400 -320 0 0 {name=p137 lab=icp}
C {opin.sym} -400 -300 0 0 {name=p138 lab=vmid}
C {opin.sym} -400 -280 0 0 {name=p139 lab=vvar}
C {opin.sym} -400 -260 0 0 {name=p140 lab=vref}
T {The p-well and deep n-well diodes of M24 are left out. The PDK model of pw2dn has a series} 1900 2250 0 0 0.2 0.2 {}
T {resistance near 1e-10 ohm, which upsets the operating point of vmid. They add about 10 fF.} 1900 2275 0 0 0.2 0.2 {}
