v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPGL W=0.42 L=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=bl}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=q}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=wl}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pass gate: long, so the read slew suits a window of gate delays} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MPGR W=0.42 L=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=blb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=wl}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MPDL W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} 20 280 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l11 lab=qb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l12 lab=vss}
T {pull-down: eight times the pass gate in W/L, for read stability} -20 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MPDR W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l13 lab=qb}
C {devices/lab_pin.sym} 320 280 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 250 0 0 {name=l15 lab=q}
C {devices/lab_pin.sym} 320 250 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPUL W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 0 {name=l18 lab=q}
C {devices/lab_pin.sym} -20 500 0 0 {name=l19 lab=qb}
C {devices/lab_pin.sym} 20 500 0 0 {name=l20 lab=vdd}
T {pull-up: long and weak, so the pass gate wins a write} -20 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPUR W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 320 530 0 0 {name=l22 lab=qb}
C {devices/lab_pin.sym} 280 500 0 0 {name=l23 lab=q}
C {devices/lab_pin.sym} 320 500 0 0 {name=l24 lab=vdd}
C {devices/capa.sym} 600 250 0 0 {name=CQ m=1 value=0.5f}
C {devices/lab_pin.sym} 600 220 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 600 280 0 0 {name=l26 lab=vss}
T {storage nodes, short wire} 580 295 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 250 0 0 {name=CQB m=1 value=0.5f}
C {devices/lab_pin.sym} 800 220 0 0 {name=l27 lab=qb}
C {devices/lab_pin.sym} 800 280 0 0 {name=l28 lab=vss}
