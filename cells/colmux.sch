v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=blb}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=dl}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=dlb}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=sel_n}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNT W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=bl}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=dl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=sel}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {passes the write driver's low} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPT W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=bl}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=dl}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=sel_n}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {near vdd only the pmos conducts: wide for a small data-line lag} 280 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l9 lab=blb}
C {devices/lab_pin.sym} 20 280 0 0 {name=l10 lab=dlb}
C {devices/lab_pin.sym} -20 250 0 0 {name=l11 lab=sel}
C {devices/lab_pin.sym} 20 250 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MPC W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l13 lab=blb}
C {devices/lab_pin.sym} 320 280 0 0 {name=l14 lab=dlb}
C {devices/lab_pin.sym} 280 250 0 0 {name=l15 lab=sel_n}
C {devices/lab_pin.sym} 320 250 0 0 {name=l16 lab=vdd}
