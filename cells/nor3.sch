v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=c}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=x1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {three in series: three times the unit} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPB W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=x1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=x2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPC W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=x2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=y}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=c}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 20 230 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {parallel pull-downs, unit each} -20 245 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 320 230 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l19 lab=b}
C {devices/lab_pin.sym} 320 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 620 230 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l23 lab=c}
C {devices/lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 900 0 0 0 {name=CX1 m=1 value=0.5f}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l25 lab=x1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l26 lab=vss}
T {short internal nets} 880 45 0 0 0.12 0.12 {}
C {devices/capa.sym} 1100 0 0 0 {name=CX2 m=1 value=0.5f}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l27 lab=x2}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l28 lab=vss}
