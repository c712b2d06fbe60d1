v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=b}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=y}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {a: the inv4's pull-up, so the tap line rises as fast; b: holds it high off test mode} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNA W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} -20 150 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 180 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MNB W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 320 180 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=l16 lab=vss}
T {two in series, half the inv4's: the tap line's fall is not timed} -20 195 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 150 0 0 {name=CX m=1 value=0.5f}
C {devices/lab_pin.sym} 600 120 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 600 180 0 0 {name=l18 lab=vss}
T {short internal net} 580 195 0 0 0.12 0.12 {}
