v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* tspc_div2.sch         TSPC divide-by-two
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Input latch} -20 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=state}
C {lab_pin.sym} 20 -260 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -230 0 1 {name=l4 lab=s1}
T {two in series, so 1.5 um} 40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=s1}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=n1}
T {matches M1} 40 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l9 lab=n1}
C {lab_pin.sym} -20 -40 0 0 {name=l10 lab=state}
C {lab_pin.sym} 20 -40 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -10 0 1 {name=l12 lab=vss}
T {pulls n1 low while state is high} 40 -60 0 0 0.2 0.2 {}
T {Precharged stage} 280 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -260 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 320 -260 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -230 0 1 {name=l16 lab=n2}
T {precharges n2 in one low phase} 340 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 280 -120 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 320 -120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 -90 0 1 {name=l20 lab=s2}
T {evaluates n2 while clk is high} 340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l21 lab=s2}
C {lab_pin.sym} 280 -20 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 -20 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 10 0 1 {name=l24 lab=vss}
T {matches M5} 340 -40 0 0 0.2 0.2 {}
T {Output stage} 580 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -260 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 620 -260 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -230 0 1 {name=l28 lab=state}
T {matches M1} 640 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l29 lab=state}
C {lab_pin.sym} 580 -120 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 -120 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 -90 0 1 {name=l32 lab=s3}
T {matches M5} 640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l33 lab=s3}
C {lab_pin.sym} 580 -20 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 620 -20 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 10 0 1 {name=l36 lab=vss}
T {matches M5} 640 -40 0 0 0.2 0.2 {}
T {Output buffers} 880 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=M10 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 880 -260 0 0 {name=l38 lab=state}
C {lab_pin.sym} 920 -260 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 -230 0 1 {name=l40 lab=qb}
T {predriver, 2.4x below M12: light load on the state node} 940 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -120 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l41 lab=qb}
C {lab_pin.sym} 880 -120 0 0 {name=l42 lab=state}
C {lab_pin.sym} 920 -120 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 -90 0 1 {name=l44 lab=vss}
T {2.5x below M10} 940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=M12 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 -260 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 1220 -260 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 -230 0 1 {name=l48 lab=q}
T {drives the next clock, or fb with its
15 fF route, in under 100 ps at ss_hot} 1240 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=M13 L=0.15 W=2.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l49 lab=q}
C {lab_pin.sym} 1180 -120 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 1220 -120 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 -90 0 1 {name=l52 lab=vss}
T {2.5x below M12} 1240 -140 0 0 0.2 0.2 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -300 0 0 {name=p4 lab=q}
C {opin.sym} -300 -280 0 0 {name=p5 lab=qb}
