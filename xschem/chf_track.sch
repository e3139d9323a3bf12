v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* chf_track.sch         Slow tracking integrator on the fixed varactor section
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {While track is high a symmetric OTA drives chf, the channel of the varactor's fixed section,} -20 -620 0 0 0.2 0.2 {}
T {with about 1 uS from vctrl against vmid, so chf moves until vctrl is back at vmid. With the} -20 -600 0 0 0.2 0.2 {}
T {100 pF on chf and the fixed section's 80 MHz/V at 3.2 GHz against the tuned sections' 80 to} -20 -580 0 0 0.2 0.2 {}
T {100 MHz/V this is a loop near 1 kHz, three decades under the PLL's bandwidth. While track is} -20 -560 0 0 0.2 0.2 {}
T {low the OTA is off and chf returns through 147 kohm to 0.82 of vvar_low, 0.2 V under it, so} -20 -540 0 0 0.2 0.2 {}
T {calibration sees every part with the fixed section at the same point of its C-V curve, and} -20 -520 0 0 0.2 0.2 {}
T {tracking has 0.5 V of chf to travel upward and as much downward.} -20 -500 0 0 0.2 0.2 {}
T {Enable} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=track}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=trackb}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {logic inverter} 150 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l5 lab=trackb}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=track}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=vss}
T {} 570 45 0 0 0.2 0.2 {}
T {Tail, 200 nA from the bias cell's spare 10 uA} -60 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M3 L=8 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 80 400 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 120 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l12 lab=vss}
T {diode, twenty 1 um fingers} 150 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M4 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l13 lab=tail_on}
C {lab_pin.sym} 500 400 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 540 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l16 lab=vss}
T {W/L a fiftieth of M3: 200 nA; 20 um is the longest that the kit bins} 570 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 400 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 370 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 920 400 0 0 {name=l18 lab=track}
C {lab_pin.sym} 960 430 0 1 {name=l19 lab=tail_on}
C {lab_pin.sym} 960 400 0 1 {name=l20 lab=vss}
T {off while track is low} 990 345 0 0 0.2 0.2 {}
T {Input pair and mirrors} -60 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l21 lab=up}
C {lab_pin.sym} 80 700 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 120 730 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 120 700 0 1 {name=l24 lab=vss}
T {weak inversion at 100 nA: gm near I / (n kT/q)} 150 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l25 lab=down}
C {lab_pin.sym} 500 700 0 0 {name=l26 lab=vmid}
C {lab_pin.sym} 540 730 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 540 700 0 1 {name=l28 lab=vss}
T {matches M6; 8 um2 keeps the offset near 2 mV} 570 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 700 0 0 {name=M8 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 670 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 920 700 0 0 {name=l30 lab=up}
C {lab_pin.sym} 960 730 0 1 {name=l31 lab=up}
C {lab_pin.sym} 960 700 0 1 {name=l32 lab=vdd}
T {long, so out sees little of its own level} 990 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 700 0 0 {name=M9 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 670 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1340 700 0 0 {name=l34 lab=down}
C {lab_pin.sym} 1380 730 0 1 {name=l35 lab=down}
C {lab_pin.sym} 1380 700 0 1 {name=l36 lab=vdd}
T {matches M8} 1410 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=M10 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 80 1000 0 0 {name=l38 lab=up}
C {lab_pin.sym} 120 1030 0 1 {name=l39 lab=out}
C {lab_pin.sym} 120 1000 0 1 {name=l40 lab=vdd}
T {sources the vctrl side into out} 150 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=M11 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 500 1000 0 0 {name=l42 lab=down}
C {lab_pin.sym} 540 1030 0 1 {name=l43 lab=sink}
C {lab_pin.sym} 540 1000 0 1 {name=l44 lab=vdd}
T {matches M10} 570 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1000 0 0 {name=M12 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 970 0 1 {name=l45 lab=sink}
C {lab_pin.sym} 920 1000 0 0 {name=l46 lab=sink}
C {lab_pin.sym} 960 1030 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 960 1000 0 1 {name=l48 lab=vss}
T {} 990 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1000 0 0 {name=M13 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 970 0 1 {name=l49 lab=out}
C {lab_pin.sym} 1340 1000 0 0 {name=l50 lab=sink}
C {lab_pin.sym} 1380 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1380 1000 0 1 {name=l52 lab=vss}
T {sinks the vmid side from out} 1410 945 0 0 0.2 0.2 {}
T {Output switch: out to chf while track is high} -60 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l53 lab=out}
C {lab_pin.sym} 80 1300 0 0 {name=l54 lab=track}
C {lab_pin.sym} 120 1330 0 1 {name=l55 lab=chf}
C {lab_pin.sym} 120 1300 0 1 {name=l56 lab=vss}
T {nfet half, for chf low} 150 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l57 lab=chf}
C {lab_pin.sym} 500 1300 0 0 {name=l58 lab=trackb}
C {lab_pin.sym} 540 1330 0 1 {name=l59 lab=out}
C {lab_pin.sym} 540 1300 0 1 {name=l60 lab=vdd}
T {pfet half, for chf high} 570 1245 0 0 0.2 0.2 {}
T {Reset: chf to 0.82 of vvar_low while track is low} -60 1410 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 1600 0 0 {name=R1 W=0.35 L=180 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 100 1570 0 1 {name=l61 lab=vvar_low}
C {lab_pin.sym} 100 1630 0 1 {name=l62 lab=tap}
C {lab_pin.sym} 80 1600 0 0 {name=l63 lab=vss}
T {180 kohm} 150 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1600 0 0 {name=R2 W=0.35 L=810 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l64 lab=tap}
C {lab_pin.sym} 520 1630 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 500 1600 0 0 {name=l66 lab=vss}
T {810 kohm: the tap sits 0.2 V under vvar_low and draws 1.1 uA from it} 570 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1600 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1570 0 1 {name=l67 lab=tap}
C {lab_pin.sym} 920 1600 0 0 {name=l68 lab=trackb}
C {lab_pin.sym} 960 1630 0 1 {name=l69 lab=chf}
C {lab_pin.sym} 960 1600 0 1 {name=l70 lab=vss}
T {147 kohm with R1 and R2: chf settles in 28 us with its 100 pF} 990 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1600 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1570 0 1 {name=l71 lab=chf}
C {lab_pin.sym} 1340 1600 0 0 {name=l72 lab=track}
C {lab_pin.sym} 1380 1630 0 1 {name=l73 lab=tap}
C {lab_pin.sym} 1380 1600 0 1 {name=l74 lab=vdd}
T {} 1410 1545 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vmid}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=track}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vvar_low}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=chf}
