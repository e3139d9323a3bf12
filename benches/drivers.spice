* ==============================================================================
* drivers.spice         Bench clock drivers built of kit devices
* ==============================================================================

* Clock driver
* Two inverters of about a standard cell's drive, so a bench clock reaches a
* block through a real output impedance and with real edges.
.subckt clock_drive in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
.ends clock_drive
