v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* tank_buf.sch          AC-coupled self-biased tank node buffer
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Input coupling and bias} -360 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -160 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -190 0 0 {name=l1 lab=in}
C {lab_pin.sym} -300 -130 0 0 {name=l2 lab=gate}
T {50 fF, several times the gate's load, so the gate keeps most of the swing.
Top plate on the tank keeps the bottom-plate parasitic off tp.} -280 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 0 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -30 0 0 {name=l3 lab=stage1}
C {lab_pin.sym} -300 30 0 0 {name=l4 lab=gate}
C {lab_pin.sym} -320 0 0 0 {name=l5 lab=vss}
T {about 47 kohm: biases the gate at the trip point,
high-pass corner with C1 at 270 to 500 MHz} -280 -20 0 0 0.2 0.2 {}
T {Gain stage} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -20 -160 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=stage1}
T {3x the nfet: trip point at 0.89 V (tt)} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l10 lab=stage1}
C {lab_pin.sym} -20 -40 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 20 -40 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 -10 0 1 {name=l13 lab=vss}
T {small: 1.2 to 2.1 fF on the tank
at 1.6 GHz, small-signal} 40 -30 0 0 0.2 0.2 {}
T {Squaring stages} 300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 280 -160 0 0 {name=l15 lab=stage1}
C {lab_pin.sym} 320 -160 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 320 -130 0 1 {name=l17 lab=stage2}
T {trip point about 0.1 V below the first stage's,
so ck rests high with the tank at rest} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=M4 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l18 lab=stage2}
C {lab_pin.sym} 280 -40 0 0 {name=l19 lab=stage1}
C {lab_pin.sym} 320 -40 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 320 -10 0 1 {name=l21 lab=vss}
T {2.5x M2: with matched stages the buffer and
the divider's first stage form a ring and fb runs
near 100 MHz with no tank signal} 340 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 580 -160 0 0 {name=l23 lab=stage2}
C {lab_pin.sym} 620 -160 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 620 -130 0 1 {name=l25 lab=out}
T {drives the first stage's clock and
its wire, edges of 35 to 65 ps} 640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l26 lab=out}
C {lab_pin.sym} 580 -40 0 0 {name=l27 lab=stage2}
C {lab_pin.sym} 620 -40 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 620 -10 0 1 {name=l29 lab=vss}
T {matches M2} 640 -30 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -260 0 0 {name=p3 lab=in}
C {opin.sym} -600 -240 0 0 {name=p4 lab=out}
