v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* coil.sch              Centre-tapped tank coil model
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Half on tp} -60 -90 0 0 0.3 0.3 {}
C {devices/ind.sym} 100 100 0 0 {name=L1 value=0.6667n m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=m1}
T {Ldiff = 2 Lh (1 + k) = 2.0 nH} 150 45 0 0 0.2 0.2 {}
C {devices/res.sym} 400 100 0 0 {name=R1 value=1.0 m=1}
C {lab_pin.sym} 400 70 0 1 {name=l3 lab=m1}
C {lab_pin.sym} 400 130 0 1 {name=l4 lab=ct}
T {Q = 10 at 1.6 GHz} 450 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 100 0 0 {name=C1P value=40f m=1}
C {lab_pin.sym} 700 70 0 1 {name=l5 lab=tp}
C {lab_pin.sym} 700 130 0 1 {name=l6 lab=0}
T {lead and winding to substrate} 750 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 100 0 0 {name=C1C value=40f m=1}
C {lab_pin.sym} 1000 70 0 1 {name=l7 lab=ct}
C {lab_pin.sym} 1000 130 0 1 {name=l8 lab=0}
T {Half on tn} -60 210 0 0 0.3 0.3 {}
C {devices/res.sym} 100 400 0 0 {name=R2 value=1.0 m=1}
C {lab_pin.sym} 100 370 0 1 {name=l9 lab=ct}
C {lab_pin.sym} 100 430 0 1 {name=l10 lab=m2}
C {devices/ind.sym} 400 400 0 0 {name=L2 value=0.6667n m=1}
C {lab_pin.sym} 400 370 0 1 {name=l11 lab=m2}
C {lab_pin.sym} 400 430 0 1 {name=l12 lab=tn}
T {wound from tp towards tn, so k aids the differential current} 450 345 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 400 0 0 {name=C2P value=40f m=1}
C {lab_pin.sym} 700 370 0 1 {name=l13 lab=tn}
C {lab_pin.sym} 700 430 0 1 {name=l14 lab=0}
C {devices/capa.sym} 1000 400 0 0 {name=C2C value=40f m=1}
C {lab_pin.sym} 1000 370 0 1 {name=l15 lab=ct}
C {lab_pin.sym} 1000 430 0 1 {name=l16 lab=0}
T {Coupling} -60 510 0 0 0.3 0.3 {}
C {devices/k.sym} 100 700 0 0 {name=K12 K=0.5 L1=L1 L2=L2}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=ct}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=tn}
