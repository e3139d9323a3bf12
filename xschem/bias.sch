v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* bias.sch              Bias, reference and varactor bias loops
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {vmid comes from the reference core, so it follows neither vdd nor temperature. vvar_high and} 1900 2250 0 0 0.2 0.2 {}
T {vvar_low are driven low-impedance by two loops that hold a replica of the varactor nfet at vlow,} 1900 2270 0 0 0.2 0.2 {}
T {so vvar - vmid tracks the varactor threshold. The p-well and deep n-well diodes of the replicas} 1900 2290 0 0 0.2 0.2 {}
T {are left out: the kit's pw2dn has a series resistance near 1e-10 ohm. They add about 10 fF.} 1900 2310 0 0 0.2 0.2 {}
T {Enable} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=vdd}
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
C {lab_pin.sym} 1380 370 0 1 {name=l20 lab=nb}
C {lab_pin.sym} 1340 400 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1380 430 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1380 400 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1780 400 0 0 {name=M6 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l24 lab=pb}
C {lab_pin.sym} 1760 400 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 1800 430 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1800 400 0 1 {name=l27 lab=vdd}
T {Start-up and disable} -60 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=M7 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l28 lab=st}
C {lab_pin.sym} 80 700 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 120 730 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 120 700 0 1 {name=l31 lab=vdd}
T {weak pull-up, well under 1 uA} 150 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l32 lab=st}
C {lab_pin.sym} 500 700 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 540 730 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 540 700 0 1 {name=l35 lab=vss}
T {releases the kick once running} 570 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 700 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 670 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 920 700 0 0 {name=l37 lab=st}
C {lab_pin.sym} 960 730 0 1 {name=l38 lab=nb}
C {lab_pin.sym} 960 700 0 1 {name=l39 lab=vss}
T {kick from vdd: from pb it could lift nb only to vdd less a pfet threshold,
below M8's own at ss, 1.71 V and -40 C, where the kick then never let go} 990 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 700 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 670 0 1 {name=l40 lab=nb}
C {lab_pin.sym} 1340 700 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 1380 730 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1380 700 0 1 {name=l43 lab=vss}
T {off} 1410 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 700 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 1 {name=l44 lab=pb}
C {lab_pin.sym} 1760 700 0 0 {name=l45 lab=en}
C {lab_pin.sym} 1800 730 0 1 {name=l46 lab=vdd}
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
C {lab_pin.sym} 120 970 0 1 {name=l52 lab=ibias}
C {lab_pin.sym} 80 1000 0 0 {name=l53 lab=pb}
C {lab_pin.sym} 120 1030 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 120 1000 0 1 {name=l55 lab=vdd}
T {10 uA sourced into chf_track} 150 945 0 0 0.2 0.2 {}
T {Detector reference string} -60 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 1300 0 0 {name=R2 W=1.41 L=85.6 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 100 1270 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 100 1330 0 1 {name=l57 lab=vref}
C {lab_pin.sym} 80 1300 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1300 0 0 {name=R3 W=1.41 L=107.4 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l59 lab=vref}
C {lab_pin.sym} 520 1330 0 1 {name=l60 lab=half}
C {lab_pin.sym} 500 1300 0 0 {name=l61 lab=vss}
T {vref = vdd / 2 + 0.5 V at tt} 570 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1300 0 0 {name=R4 W=1.41 L=109.2 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 940 1270 0 1 {name=l62 lab=half}
C {lab_pin.sym} 940 1330 0 1 {name=l63 lab=vx}
C {lab_pin.sym} 920 1300 0 0 {name=l64 lab=vss}
T {the detector compares vref with its own vdd / 2} 990 1245 0 0 0.2 0.2 {}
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
T {off: the string rises to vdd} 1830 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1300 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 1270 0 1 {name=l72 lab=vref}
C {lab_pin.sym} 2200 1330 0 1 {name=l73 lab=vss}
T {1 pF} 2250 1245 0 0 0.2 0.2 {}
T {Pump current: vx across three units of R1 of the filter} -60 1410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1600 0 0 {name=M15 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=l74 lab=ot}
C {lab_pin.sym} 80 1600 0 0 {name=l75 lab=pb}
C {lab_pin.sym} 120 1630 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 120 1600 0 1 {name=l77 lab=vdd}
T {10 uA tail} 150 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1600 0 0 {name=M16 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l78 lab=od}
C {lab_pin.sym} 500 1600 0 0 {name=l79 lab=xr}
C {lab_pin.sym} 540 1630 0 1 {name=l80 lab=ot}
C {lab_pin.sym} 540 1600 0 1 {name=l81 lab=vdd}
T {lvt pair: input near 0.4 V} 570 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1600 0 0 {name=M17 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1570 0 1 {name=l82 lab=og}
C {lab_pin.sym} 920 1600 0 0 {name=l83 lab=vx}
C {lab_pin.sym} 960 1630 0 1 {name=l84 lab=ot}
C {lab_pin.sym} 960 1600 0 1 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1600 0 0 {name=M18 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1570 0 1 {name=l86 lab=od}
C {lab_pin.sym} 1340 1600 0 0 {name=l87 lab=od}
C {lab_pin.sym} 1380 1630 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1380 1600 0 1 {name=l89 lab=vss}
T {wide: od near og, little offset} 1410 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1600 0 0 {name=M19 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 1 {name=l90 lab=og}
C {lab_pin.sym} 1760 1600 0 0 {name=l91 lab=od}
C {lab_pin.sym} 1800 1630 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1800 1600 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1600 0 0 {name=M20 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l94 lab=xr}
C {lab_pin.sym} 2180 1600 0 0 {name=l95 lab=og}
C {lab_pin.sym} 2220 1630 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 2220 1600 0 1 {name=l97 lab=vdd}
T {20 uA into R6 to R8, four 10 um fingers} 2250 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1900 0 0 {name=M21 L=2 W=70 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1870 0 1 {name=l98 lab=icp}
C {lab_pin.sym} 80 1900 0 0 {name=l99 lab=og}
C {lab_pin.sym} 120 1930 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 120 1900 0 1 {name=l101 lab=vdd}
T {icp: 35 uA into the pump, seven of the 10 um fingers of M20, for R1 of 9.75 kohm} 150 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1900 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1870 0 1 {name=l102 lab=og}
C {lab_pin.sym} 500 1900 0 0 {name=l103 lab=en}
C {lab_pin.sym} 540 1930 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 540 1900 0 1 {name=l105 lab=vdd}
T {off} 570 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1900 0 0 {name=C2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 1870 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 940 1930 0 1 {name=l107 lab=og}
T {dominant pole of the loop} 990 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1900 0 0 {name=R6 W=1.41 L=27.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1360 1870 0 1 {name=l108 lab=xr}
C {lab_pin.sym} 1360 1930 0 1 {name=l109 lab=rb1}
C {lab_pin.sym} 1340 1900 0 0 {name=l110 lab=vss}
T {as each segment of R1 of the filter} 1410 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 1900 0 0 {name=R7 W=1.41 L=27.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1780 1870 0 1 {name=l111 lab=rb1}
C {lab_pin.sym} 1780 1930 0 1 {name=l112 lab=rb2}
C {lab_pin.sym} 1760 1900 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 1900 0 0 {name=R8 W=1.41 L=27.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2200 1870 0 1 {name=l114 lab=rb2}
C {lab_pin.sym} 2200 1930 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2180 1900 0 0 {name=l116 lab=vss}
T {Reference core: Vbe / R11 plus the PTAT current of R10} -60 2010 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2200 0 0 {name=M23 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2170 0 1 {name=l117 lab=qa}
C {lab_pin.sym} 80 2200 0 0 {name=l118 lab=pg}
C {lab_pin.sym} 120 2230 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 120 2200 0 1 {name=l120 lab=vdd}
T {12 uA at tt} 150 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2200 0 0 {name=M24 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l121 lab=qb}
C {lab_pin.sym} 500 2200 0 0 {name=l122 lab=pg}
C {lab_pin.sym} 540 2230 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 540 2200 0 1 {name=l124 lab=vdd}
T {matches M23} 570 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 940 2200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2170 0 1 {name=l125 lab=qa}
C {lab_pin.sym} 920 2200 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 960 2230 0 1 {name=l127 lab=vss}
T {one unit} 990 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 2200 0 0 {name=R9 W=0.35 L=90.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1360 2170 0 1 {name=l128 lab=qa}
C {lab_pin.sym} 1360 2230 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1340 2200 0 0 {name=l130 lab=vss}
T {Vbe current cancels the PTAT slope} 1410 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 2200 0 0 {name=R10 W=0.35 L=12.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1780 2170 0 1 {name=l131 lab=qb}
C {lab_pin.sym} 1780 2230 0 1 {name=l132 lab=qe}
C {lab_pin.sym} 1760 2200 0 0 {name=l133 lab=vss}
T {VT ln 8 across it} 1830 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2200 2200 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 2220 2170 0 1 {name=l134 lab=qe}
C {lab_pin.sym} 2180 2200 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2220 2230 0 1 {name=l136 lab=vss}
T {eight units} 2250 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 2500 0 0 {name=R11 W=0.35 L=90.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 100 2470 0 1 {name=l137 lab=qb}
C {lab_pin.sym} 100 2530 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 80 2500 0 0 {name=l139 lab=vss}
T {matches R9} 150 2445 0 0 0.2 0.2 {}
T {Core amplifier} -60 2610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2800 0 0 {name=M25 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2770 0 1 {name=l140 lab=at}
C {lab_pin.sym} 80 2800 0 0 {name=l141 lab=pb}
C {lab_pin.sym} 120 2830 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 120 2800 0 1 {name=l143 lab=vdd}
T {10 uA tail} 150 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2800 0 0 {name=M26 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2770 0 1 {name=l144 lab=ad}
C {lab_pin.sym} 500 2800 0 0 {name=l145 lab=qa}
C {lab_pin.sym} 540 2830 0 1 {name=l146 lab=at}
C {lab_pin.sym} 540 2800 0 1 {name=l147 lab=vdd}
T {lvt pair: inputs at Vbe} 570 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2800 0 0 {name=M27 L=1 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 2770 0 1 {name=l148 lab=ao}
C {lab_pin.sym} 920 2800 0 0 {name=l149 lab=qb}
C {lab_pin.sym} 960 2830 0 1 {name=l150 lab=at}
C {lab_pin.sym} 960 2800 0 1 {name=l151 lab=vdd}
T {9 um against 8: 6 mV of offset lifts the core off its state with both PNPs off} 990 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2800 0 0 {name=M28 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2770 0 1 {name=l152 lab=ad}
C {lab_pin.sym} 1340 2800 0 0 {name=l153 lab=ad}
C {lab_pin.sym} 1380 2830 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1380 2800 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2800 0 0 {name=M29 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2770 0 1 {name=l156 lab=ao}
C {lab_pin.sym} 1760 2800 0 0 {name=l157 lab=ad}
C {lab_pin.sym} 1800 2830 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1800 2800 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2800 0 0 {name=M30 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2770 0 1 {name=l160 lab=pg}
C {lab_pin.sym} 2180 2800 0 0 {name=l161 lab=ao}
C {lab_pin.sym} 2220 2830 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 2220 2800 0 1 {name=l163 lab=vss}
T {into the mirror's diode, so ao stays near ad} 2250 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3100 0 0 {name=M31 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3070 0 1 {name=l164 lab=pg}
C {lab_pin.sym} 80 3100 0 0 {name=l165 lab=pg}
C {lab_pin.sym} 120 3130 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 120 3100 0 1 {name=l167 lab=vdd}
T {mirror master: pg does not follow vdd} 150 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3100 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 3070 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 520 3130 0 1 {name=l169 lab=pg}
T {0.2 pF} 570 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 3100 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 3070 0 1 {name=l170 lab=ao}
C {lab_pin.sym} 940 3130 0 1 {name=l171 lab=vss}
T {dominant pole of the core loop} 990 3045 0 0 0.2 0.2 {}
T {Core start-up and disable} -60 3210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3400 0 0 {name=M32 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3370 0 1 {name=l172 lab=sn}
C {lab_pin.sym} 80 3400 0 0 {name=l173 lab=pg}
C {lab_pin.sym} 120 3430 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 120 3400 0 1 {name=l175 lab=vdd}
T {a quarter of the core current} 150 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3400 0 0 {name=M33 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3370 0 1 {name=l176 lab=sn}
C {lab_pin.sym} 500 3400 0 0 {name=l177 lab=nb}
C {lab_pin.sym} 540 3430 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 540 3400 0 1 {name=l179 lab=vss}
T {0.6 uA: the kick holds until the core runs} 570 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 3400 0 0 {name=M34 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 3370 0 1 {name=l180 lab=sk}
C {lab_pin.sym} 920 3400 0 0 {name=l181 lab=sn}
C {lab_pin.sym} 960 3430 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 960 3400 0 1 {name=l183 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3400 0 0 {name=M35 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3370 0 1 {name=l184 lab=sk}
C {lab_pin.sym} 1340 3400 0 0 {name=l185 lab=sn}
C {lab_pin.sym} 1380 3430 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1380 3400 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 3400 0 0 {name=M36 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 3370 0 1 {name=l188 lab=pg}
C {lab_pin.sym} 1760 3400 0 0 {name=l189 lab=sk}
C {lab_pin.sym} 1800 3430 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1800 3400 0 1 {name=l191 lab=vss}
T {kick} 1830 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 3400 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3370 0 1 {name=l192 lab=pg}
C {lab_pin.sym} 2180 3400 0 0 {name=l193 lab=en}
C {lab_pin.sym} 2220 3430 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 2220 3400 0 1 {name=l195 lab=vdd}
T {off} 2250 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3700 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3670 0 1 {name=l196 lab=sn}
C {lab_pin.sym} 80 3700 0 0 {name=l197 lab=en}
C {lab_pin.sym} 120 3730 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 120 3700 0 1 {name=l199 lab=vdd}
T {off: no kick} 150 3645 0 0 0.2 0.2 {}
T {vmid string} -60 3810 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4000 0 0 {name=M39 L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3970 0 1 {name=l200 lab=vmid}
C {lab_pin.sym} 80 4000 0 0 {name=l201 lab=pg}
C {lab_pin.sym} 120 4030 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 120 4000 0 1 {name=l203 lab=vdd}
T {four core currents} 150 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 4000 0 0 {name=R12 W=1.41 L=25.4 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 3970 0 1 {name=l204 lab=vmid}
C {lab_pin.sym} 520 4030 0 1 {name=l205 lab=vlow}
C {lab_pin.sym} 500 4000 0 0 {name=l206 lab=vss}
T {vlow = vmid - 0.31 V} 570 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 4000 0 0 {name=R13 W=1.41 L=45.4 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 940 3970 0 1 {name=l207 lab=vlow}
C {lab_pin.sym} 940 4030 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 920 4000 0 0 {name=l209 lab=vss}
T {vmid = 0.85 V, 18 kohm to the hold switch} 990 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 4000 0 0 {name=C5 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 3970 0 1 {name=l210 lab=vmid}
C {lab_pin.sym} 1360 4030 0 1 {name=l211 lab=vss}
T {1 pF} 1410 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 4000 0 0 {name=M40 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 3970 0 1 {name=l212 lab=nr}
C {lab_pin.sym} 1760 4000 0 0 {name=l213 lab=pg}
C {lab_pin.sym} 1800 4030 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 1800 4000 0 1 {name=l215 lab=vdd}
T {3 uA} 1830 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 4000 0 0 {name=M41 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3970 0 1 {name=l216 lab=nr}
C {lab_pin.sym} 2180 4000 0 0 {name=l217 lab=nr}
C {lab_pin.sym} 2220 4030 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 2220 4000 0 1 {name=l219 lab=vss}
T {vvar_high: replica loop} -60 4110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4300 0 0 {name=M42 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4270 0 1 {name=l220 lab=vvar_high}
C {lab_pin.sym} 80 4300 0 0 {name=l221 lab=vvar_high}
C {lab_pin.sym} 120 4330 0 1 {name=l222 lab=ah}
C {lab_pin.sym} 120 4300 0 1 {name=l223 lab=ah}
T {replica of the varactor nfet in deep n-well} 150 4245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 4300 0 0 {name=R14 W=0.35 L=113 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 4270 0 1 {name=l224 lab=ah}
C {lab_pin.sym} 520 4330 0 1 {name=l225 lab=sh}
C {lab_pin.sym} 500 4300 0 0 {name=l226 lab=vss}
T {0.4 V: vvar_high sits this far above vvar_low} 570 4245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 4300 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 4270 0 1 {name=l227 lab=ah}
C {lab_pin.sym} 940 4330 0 1 {name=l228 lab=sh}
T {bypass: the offset does not slow the loop} 990 4245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 4300 0 0 {name=M43 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 4270 0 1 {name=l229 lab=sh}
C {lab_pin.sym} 1340 4300 0 0 {name=l230 lab=nr}
C {lab_pin.sym} 1380 4330 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1380 4300 0 1 {name=l232 lab=vss}
T {3 uA through the replica} 1410 4245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 4300 0 0 {name=M44 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 4270 0 1 {name=l233 lab=th}
C {lab_pin.sym} 1760 4300 0 0 {name=l234 lab=pb}
C {lab_pin.sym} 1800 4330 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1800 4300 0 1 {name=l236 lab=vdd}
T {10 uA tail} 1830 4245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 4300 0 0 {name=M45 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 4270 0 1 {name=l237 lab=dh}
C {lab_pin.sym} 2180 4300 0 0 {name=l238 lab=sh}
C {lab_pin.sym} 2220 4330 0 1 {name=l239 lab=th}
C {lab_pin.sym} 2220 4300 0 1 {name=l240 lab=vdd}
T {lvt pair: inputs near 0.55 V} 2250 4245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 4600 0 0 {name=M46 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 4570 0 1 {name=l241 lab=oh}
C {lab_pin.sym} 80 4600 0 0 {name=l242 lab=vlow}
C {lab_pin.sym} 120 4630 0 1 {name=l243 lab=th}
C {lab_pin.sym} 120 4600 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 4600 0 0 {name=M47 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4570 0 1 {name=l245 lab=dh}
C {lab_pin.sym} 500 4600 0 0 {name=l246 lab=dh}
C {lab_pin.sym} 540 4630 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 540 4600 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 4600 0 0 {name=M48 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 4570 0 1 {name=l249 lab=oh}
C {lab_pin.sym} 920 4600 0 0 {name=l250 lab=dh}
C {lab_pin.sym} 960 4630 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 960 4600 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 4600 0 0 {name=M49 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 4570 0 1 {name=l253 lab=vvar_high}
C {lab_pin.sym} 1340 4600 0 0 {name=l254 lab=oh}
C {lab_pin.sym} 1380 4630 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1380 4600 0 1 {name=l256 lab=vss}
T {sinks the charge of the gates: about 350 ohm at 20 MHz} 1410 4545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 4600 0 0 {name=M50 L=2 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 4570 0 1 {name=l257 lab=vvar_high}
C {lab_pin.sym} 1760 4600 0 0 {name=l258 lab=pg}
C {lab_pin.sym} 1800 4630 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1800 4600 0 1 {name=l260 lab=vdd}
T {300 uA at tt, in triode at low supply} 1830 4545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 4600 0 0 {name=R15 W=1.41 L=10 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2200 4570 0 1 {name=l261 lab=oh}
C {lab_pin.sym} 2200 4630 0 1 {name=l262 lab=zh}
C {lab_pin.sym} 2180 4600 0 0 {name=l263 lab=vss}
T {moves the Miller zero} 2250 4545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 4900 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 4870 0 1 {name=l264 lab=zh}
C {lab_pin.sym} 100 4930 0 1 {name=l265 lab=vvar_high}
T {Miller capacitor} 150 4845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 4900 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 520 4870 0 1 {name=l266 lab=vvar_high}
C {lab_pin.sym} 520 4930 0 1 {name=l267 lab=vss}
T {5.4 pF} 570 4845 0 0 0.2 0.2 {}
T {vvar_low: replica loop} -60 5010 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 5200 0 0 {name=M51 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 5170 0 1 {name=l268 lab=vvar_low}
C {lab_pin.sym} 80 5200 0 0 {name=l269 lab=vvar_low}
C {lab_pin.sym} 120 5230 0 1 {name=l270 lab=sl}
C {lab_pin.sym} 120 5200 0 1 {name=l271 lab=sl}
T {as M42} 150 5145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 5200 0 0 {name=M52 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 5170 0 1 {name=l272 lab=sl}
C {lab_pin.sym} 500 5200 0 0 {name=l273 lab=nr}
C {lab_pin.sym} 540 5230 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 540 5200 0 1 {name=l275 lab=vss}
T {3 uA through the replica} 570 5145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 5200 0 0 {name=M53 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 5170 0 1 {name=l276 lab=tl}
C {lab_pin.sym} 920 5200 0 0 {name=l277 lab=pb}
C {lab_pin.sym} 960 5230 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 960 5200 0 1 {name=l279 lab=vdd}
T {10 uA tail} 990 5145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 5200 0 0 {name=M54 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 5170 0 1 {name=l280 lab=dl}
C {lab_pin.sym} 1340 5200 0 0 {name=l281 lab=sl}
C {lab_pin.sym} 1380 5230 0 1 {name=l282 lab=tl}
C {lab_pin.sym} 1380 5200 0 1 {name=l283 lab=vdd}
T {lvt pair: inputs near 0.55 V} 1410 5145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 5200 0 0 {name=M55 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 5170 0 1 {name=l284 lab=ol}
C {lab_pin.sym} 1760 5200 0 0 {name=l285 lab=vlow}
C {lab_pin.sym} 1800 5230 0 1 {name=l286 lab=tl}
C {lab_pin.sym} 1800 5200 0 1 {name=l287 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 5200 0 0 {name=M56 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 5170 0 1 {name=l288 lab=dl}
C {lab_pin.sym} 2180 5200 0 0 {name=l289 lab=dl}
C {lab_pin.sym} 2220 5230 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 2220 5200 0 1 {name=l291 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 5500 0 0 {name=M57 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 5470 0 1 {name=l292 lab=ol}
C {lab_pin.sym} 80 5500 0 0 {name=l293 lab=dl}
C {lab_pin.sym} 120 5530 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 120 5500 0 1 {name=l295 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 5500 0 0 {name=M58 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 5470 0 1 {name=l296 lab=vvar_low}
C {lab_pin.sym} 500 5500 0 0 {name=l297 lab=ol}
C {lab_pin.sym} 540 5530 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 540 5500 0 1 {name=l299 lab=vss}
T {sinks the charge of the gates: about 350 ohm at 20 MHz} 570 5445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 5500 0 0 {name=M59 L=2 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 5470 0 1 {name=l300 lab=vvar_low}
C {lab_pin.sym} 920 5500 0 0 {name=l301 lab=pg}
C {lab_pin.sym} 960 5530 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 960 5500 0 1 {name=l303 lab=vdd}
T {300 uA at tt, in triode at low supply} 990 5445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 5500 0 0 {name=R16 W=1.41 L=10 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1360 5470 0 1 {name=l304 lab=ol}
C {lab_pin.sym} 1360 5530 0 1 {name=l305 lab=zl}
C {lab_pin.sym} 1340 5500 0 0 {name=l306 lab=vss}
T {moves the Miller zero} 1410 5445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 5500 0 0 {name=C9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 5470 0 1 {name=l307 lab=zl}
C {lab_pin.sym} 1780 5530 0 1 {name=l308 lab=vvar_low}
T {Miller capacitor} 1830 5445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 5500 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 2200 5470 0 1 {name=l309 lab=vvar_low}
C {lab_pin.sym} 2200 5530 0 1 {name=l310 lab=vss}
T {5.4 pF} 2250 5445 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 -320 0 0 {name=p5 lab=icp}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vmid}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vvar_high}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vvar_low}
C {opin.sym} -400 -240 0 0 {name=p9 lab=vref}
