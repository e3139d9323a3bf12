v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* out_buffer.sch        Two-stage CMOS clock buffer into 30 fF
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {LVT devices, as in the TIA, so the first stage still has gain at ss and -40 C} -300 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF blocks the TIA output level, so the first stage sets its own trip point. DC coupled in an earlier sizing, the two trip points differed by mismatch and gave a duty sigma of 1.5 %.} -280 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -30 0 1 {name=l1 lab=g}
C {lab_pin.sym} -300 30 0 1 {name=l2 lab=in}
C {sky130_fd_pr/res_high_po.sym} -100 -200 0 0 {name=R1 W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
T {21 kohm self-bias, a light load at 3.2 GHz} -80 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -230 0 1 {name=l3 lab=g}
C {lab_pin.sym} -100 -170 0 1 {name=l4 lab=mid}
C {lab_pin.sym} -120 -200 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M2 L=0.35 W=54 nf=27 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same ratio as the TIA} 40 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M1 L=0.15 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.6 of the TIA, about 3.5x into the output stage at ss_hot} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=mid}
C {lab_pin.sym} -20 160 0 0 {name=l11 lab=g}
C {lab_pin.sym} 20 190 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 L=0.35 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same ratio, so the trip point tracks the DC-coupled first stage. A ratio of 2.5 here alone moved the duty by 4 %.} 440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 420 30 0 1 {name=l16 lab=out}
C {lab_pin.sym} 420 0 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 160 0 0 {name=M3 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {about 5x into 30 fF at ss_hot} 440 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 130 0 1 {name=l18 lab=out}
C {lab_pin.sym} 380 160 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 420 190 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l21 lab=vss}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -160 0 0 {name=p3 lab=in}
C {opin.sym} -500 -140 0 0 {name=p4 lab=out}
