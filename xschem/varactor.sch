v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* varactor.sch          Two-section I-MOS varactor in deep n-well
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {The gates of the upper sections sit 0.4 V above those of the lower ones, so the two C-V slopes} -20 -620 0 0 0.2 0.2 {}
T {overlap into a gain near 40 MHz/V that stays flat across the lock window at every corner.} -20 -600 0 0 0.2 0.2 {}
T {The deep n-well and p-well ride on ch with source and drain, so the well junction carries no} -20 -570 0 0 0.2 0.2 {}
T {signal. Only the n-well to substrate junction is modelled, with its series resistance to vss.} -20 -550 0 0 0.2 0.2 {}
T {Every gate takes its bias from quiet_high and quiet_low, which low-pass vvar_high and vvar_low at} -20 -520 0 0 0.2 0.2 {}
T {about 10 kHz. The gates tune the tank outside the loop filter, and the bias core's flicker near the} -20 -500 0 0 0.2 0.2 {}
T {corner still sets their share of the jitter. The gates settle about 0.1 ms after the bias starts.} -20 -480 0 0 0.2 0.2 {}
T {The fixed section tunes slowly from chf, a port: chf_track resets it 0.2 V under vvar_low while the} -20 -450 0 0 0.2 0.2 {}
T {loop is held, and drives it while the loop tracks, so that vctrl stays near vmid in service.} -20 -430 0 0 0.2 0.2 {}
T {Side on tp} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C1 model=cap_mim_m3_1 W=22.8 L=22.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=gp}
T {passes 0.5 to 0.7 of the tank swing} 150 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 100 0 0 {name=R1 W=1.41 L=7 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l3 lab=quiet_high}
C {lab_pin.sym} 520 130 0 1 {name=l4 lab=gp}
C {lab_pin.sym} 500 100 0 0 {name=l5 lab=vss}
T {1.9 kohm: the gate follows vvar_high to 35 MHz with a sixth of the tank loss of 314 ohm} 570 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 100 0 0 {name=M1 L=0.5 W=260 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l6 lab=ch}
C {lab_pin.sym} 920 100 0 0 {name=l7 lab=gp}
C {lab_pin.sym} 960 130 0 1 {name=l8 lab=ch}
C {lab_pin.sym} 960 100 0 1 {name=l9 lab=ch}
T {upper section, steepest at vctrl = vmid + 0.2 V} 990 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 100 0 0 {name=C3 model=cap_mim_m3_1 W=22.8 L=22.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 70 0 1 {name=l10 lab=tp}
C {lab_pin.sym} 1360 130 0 1 {name=l11 lab=gpl}
T {as C1} 1410 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 100 0 0 {name=R3 W=1.41 L=7 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l12 lab=quiet_low}
C {lab_pin.sym} 1780 130 0 1 {name=l13 lab=gpl}
C {lab_pin.sym} 1760 100 0 0 {name=l14 lab=vss}
T {as R1} 1830 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M3 L=0.5 W=260 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l15 lab=ch}
C {lab_pin.sym} 2180 100 0 0 {name=l16 lab=gpl}
C {lab_pin.sym} 2220 130 0 1 {name=l17 lab=ch}
C {lab_pin.sym} 2220 100 0 1 {name=l18 lab=ch}
T {lower section, steepest at vctrl = vmid - 0.2 V} 2250 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 100 400 0 0 {name=D1 model=model__parasitic__diode_ps2dn area=900 perim=150 spiceprefix=X}
C {lab_pin.sym} 100 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 100 370 0 1 {name=l20 lab=ch}
T {DNW of M1 and M3: 15 x 60 um} 150 345 0 0 0.2 0.2 {}
T {Side on tn} -60 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 700 0 0 {name=C2 model=cap_mim_m3_1 W=22.8 L=22.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 1 {name=l21 lab=tn}
C {lab_pin.sym} 100 730 0 1 {name=l22 lab=gn}
T {matches C1} 150 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 700 0 0 {name=R2 W=1.41 L=7 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l23 lab=quiet_high}
C {lab_pin.sym} 520 730 0 1 {name=l24 lab=gn}
C {lab_pin.sym} 500 700 0 0 {name=l25 lab=vss}
T {matches R1} 570 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 700 0 0 {name=M2 L=0.5 W=260 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 670 0 1 {name=l26 lab=ch}
C {lab_pin.sym} 920 700 0 0 {name=l27 lab=gn}
C {lab_pin.sym} 960 730 0 1 {name=l28 lab=ch}
C {lab_pin.sym} 960 700 0 1 {name=l29 lab=ch}
T {matches M1} 990 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 700 0 0 {name=C4 model=cap_mim_m3_1 W=22.8 L=22.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 670 0 1 {name=l30 lab=tn}
C {lab_pin.sym} 1360 730 0 1 {name=l31 lab=gnl}
T {matches C3} 1410 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 700 0 0 {name=R4 W=1.41 L=7 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1780 670 0 1 {name=l32 lab=quiet_low}
C {lab_pin.sym} 1780 730 0 1 {name=l33 lab=gnl}
C {lab_pin.sym} 1760 700 0 0 {name=l34 lab=vss}
T {matches R3} 1830 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=M4 L=0.5 W=260 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l35 lab=ch}
C {lab_pin.sym} 2180 700 0 0 {name=l36 lab=gnl}
C {lab_pin.sym} 2220 730 0 1 {name=l37 lab=ch}
C {lab_pin.sym} 2220 700 0 1 {name=l38 lab=ch}
T {matches M3} 2250 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 100 1000 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=900 perim=150 spiceprefix=X}
C {lab_pin.sym} 100 1030 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 100 970 0 1 {name=l40 lab=ch}
T {DNW of M2 and M4} 150 945 0 0 0.2 0.2 {}
T {Fixed section, tuned slowly from chf} -60 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1300 0 0 {name=C7 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1270 0 1 {name=l41 lab=tp}
C {lab_pin.sym} 100 1330 0 1 {name=l42 lab=gpf}
T {2 pF: the gate sees 0.75 of the swing} 150 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1300 0 0 {name=R7 W=0.35 L=6 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l43 lab=quiet_high}
C {lab_pin.sym} 520 1330 0 1 {name=l44 lab=gpf}
C {lab_pin.sym} 500 1300 0 0 {name=l45 lab=vss}
T {7 kohm: this gate is off the loop, so it may be slow} 570 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1300 0 0 {name=M5 L=0.5 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1270 0 1 {name=l46 lab=chf}
C {lab_pin.sym} 920 1300 0 0 {name=l47 lab=gpf}
C {lab_pin.sym} 960 1330 0 1 {name=l48 lab=chf}
C {lab_pin.sym} 960 1300 0 1 {name=l49 lab=chf}
T {Vgs = vvar_high - chf, 0.6 V at the reset of chf: chf_track moves chf so that vctrl stays at vmid in lock} 990 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1300 0 0 {name=C8 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 1270 0 1 {name=l50 lab=tn}
C {lab_pin.sym} 1360 1330 0 1 {name=l51 lab=gnf}
T {matches C7} 1410 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 1300 0 0 {name=R8 W=0.35 L=6 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1780 1270 0 1 {name=l52 lab=quiet_high}
C {lab_pin.sym} 1780 1330 0 1 {name=l53 lab=gnf}
C {lab_pin.sym} 1760 1300 0 0 {name=l54 lab=vss}
T {matches R7} 1830 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=M6 L=0.5 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=l55 lab=chf}
C {lab_pin.sym} 2180 1300 0 0 {name=l56 lab=gnf}
C {lab_pin.sym} 2220 1330 0 1 {name=l57 lab=chf}
C {lab_pin.sym} 2220 1300 0 1 {name=l58 lab=chf}
T {matches M5} 2250 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1600 0 0 {name=C9 model=cap_mim_m3_1 W=50 L=50 MF=4 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l62 lab=chf}
C {lab_pin.sym} 520 1630 0 1 {name=l63 lab=vss}
T {20 pF: the channel's return at 3.2 GHz, over M9} 570 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 940 1600 0 0 {name=D3 model=model__parasitic__diode_ps2dn area=1100 perim=140 spiceprefix=X}
C {lab_pin.sym} 940 1630 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 940 1570 0 1 {name=l65 lab=chf}
T {DNW of M5 and M6} 990 1545 0 0 0.2 0.2 {}
T {Channel return} -60 1710 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 1900 0 0 {name=R5 W=1.41 L=0.7 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 100 1870 0 1 {name=l66 lab=ch}
C {lab_pin.sym} 100 1930 0 1 {name=l67 lab=vctrl}
C {lab_pin.sym} 80 1900 0 0 {name=l68 lab=vss}
T {440 ohm: with C6 a 113 MHz low pass to vctrl} 150 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1900 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1870 0 1 {name=l69 lab=ch}
C {lab_pin.sym} 520 1930 0 1 {name=l70 lab=vss}
T {0.5 pF local return of the channel current} 570 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1900 0 0 {name=C6 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 1870 0 1 {name=l71 lab=vctrl}
C {lab_pin.sym} 940 1930 0 1 {name=l72 lab=vss}
T {3.2 pF: holds the 3.2 GHz ripple on vctrl near 3 mV} 990 1845 0 0 0.2 0.2 {}
T {Gate bias filter} -60 2010 0 0 0.3 0.3 {}
T {Each filter node carries about 100 pF, so that the MOS capacitance of the gates, driven from vctrl through} -60 2050 0 0 0.2 0.2 {}
T {the channel, moves it by 1 % of a vctrl step and the tank keeps its static gain at loop frequencies.} -60 2070 0 0 0.2 0.2 {}
T {The MIM plates lie over the MOS capacitors, so each node takes about 110 x 110 um.} -60 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 2200 0 0 {name=R10 W=0.35 L=130 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 100 2170 0 1 {name=l73 lab=vvar_high}
C {lab_pin.sym} 100 2230 0 1 {name=l74 lab=quiet_high}
C {lab_pin.sym} 80 2200 0 0 {name=l75 lab=vss}
T {130 kohm: with 110 pF an 11 kHz corner, and the gates settle 0.1 ms after the bias starts. res_high_po: ngspice gives res_xhigh_po's body no noise} 150 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 2200 0 0 {name=C10 model=cap_mim_m3_1 W=50 L=50 MF=4 spiceprefix=X}
C {lab_pin.sym} 940 2170 0 1 {name=l76 lab=quiet_high}
C {lab_pin.sym} 940 2230 0 1 {name=l77 lab=vss}
T {20 pF: four 50 um plates over M7} 990 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2200 0 0 {name=M7 L=10.4 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2170 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1340 2200 0 0 {name=l79 lab=quiet_high}
C {lab_pin.sym} 1380 2230 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1380 2200 0 1 {name=l81 lab=vss}
T {80 pF MOS capacitor, 10400 um2 (the kit bins nfet_01v8 only to W = 1000 um), inverted at 1.45 to 1.65 V. With C10 a vctrl step reaches the gates at 1 %, not 10 %} 1410 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 2500 0 0 {name=R11 W=0.35 L=130 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 100 2470 0 1 {name=l82 lab=vvar_low}
C {lab_pin.sym} 100 2530 0 1 {name=l83 lab=quiet_low}
C {lab_pin.sym} 80 2500 0 0 {name=l84 lab=vss}
T {matches R10; fewer gates, so a 12 kHz corner} 150 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 2500 0 0 {name=C11 model=cap_mim_m3_1 W=50 L=50 MF=4 spiceprefix=X}
C {lab_pin.sym} 940 2470 0 1 {name=l85 lab=quiet_low}
C {lab_pin.sym} 940 2530 0 1 {name=l86 lab=vss}
T {matches C10, over M8} 990 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2500 0 0 {name=M8 L=10.4 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2470 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1340 2500 0 0 {name=l88 lab=quiet_low}
C {lab_pin.sym} 1380 2530 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1380 2500 0 1 {name=l90 lab=vss}
T {matches M7; at 1.05 to 1.2 V still 0.4 V past threshold at every corner} 1410 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2800 0 0 {name=M9 L=10.4 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2770 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1340 2800 0 0 {name=l95 lab=chf}
C {lab_pin.sym} 1380 2830 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1380 2800 0 1 {name=l97 lab=vss}
T {matches M7, on chf itself: the tank's swing pumps charge into chf when vctrl moves, and 20 pF alone let it drift 3 mV in 200 ns} 1410 2745 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=tn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vvar_high}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vvar_low}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=chf}
