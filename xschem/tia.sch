v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* tia.sch               Centre-tap coupling and feedback inverter TIA
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {LVT devices throughout. With standard devices the inverter held at its trip point has an eighth of its current at ss, 1.71 V and -40 C, and the path gain falls to 10 dB.} -400 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {0.29 pF. A smaller coupling tilts the path towards 3.2 GHz and loads ct less. 0.5 pF gave 1.2 dB more fundamental at ck_out at ss_hot.} -180 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -30 0 1 {name=l1 lab=g}
C {lab_pin.sym} -200 30 0 1 {name=l2 lab=in}
C {sky130_fd_pr/res_high_po.sym} 120 -200 0 0 {name=R1 W=1.41 L=2 model=res_high_po spiceprefix=X mult=1}
T {0.64 kohm, so the TIA stays nearly flat from 1.6 to 3.2 GHz at ss_hot} 140 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -230 0 1 {name=l3 lab=g}
C {lab_pin.sym} 120 -170 0 1 {name=l4 lab=out}
C {lab_pin.sym} 100 -200 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=M2 L=0.35 W=72 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2.25 times the nfet, as in every stage of the path, so the trip points match} 140 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l7 lab=g}
C {lab_pin.sym} 120 30 0 1 {name=l8 lab=out}
C {lab_pin.sym} 120 0 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 160 0 0 {name=M1 L=0.15 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {sets the input resistance with R1} 140 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 130 0 1 {name=l10 lab=out}
C {lab_pin.sym} 80 160 0 0 {name=l11 lab=g}
C {lab_pin.sym} 120 190 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 120 160 0 1 {name=l13 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=in}
C {opin.sym} -400 -140 0 0 {name=p4 lab=out}
