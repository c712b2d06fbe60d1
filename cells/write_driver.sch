v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=dl}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=dlb}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=we}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=d_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {data inverter, unit} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l5 lab=d_n}
C {devices/lab_pin.sym} 20 280 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l7 lab=d}
C {devices/lab_pin.sym} 20 250 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNT1 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=dl}
C {devices/lab_pin.sym} 320 30 0 0 {name=l10 lab=xt}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=we}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
T {stack pulls dl low through the mux to write 0} 280 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MNT2 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l13 lab=xt}
C {devices/lab_pin.sym} 320 280 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 250 0 0 {name=l15 lab=d_n}
C {devices/lab_pin.sym} 320 250 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNC1 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=dlb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 lab=xc}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=we}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
T {stack pulls dlb low to write 1} 580 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MNC2 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l21 lab=xc}
C {devices/lab_pin.sym} 620 280 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l23 lab=d}
C {devices/lab_pin.sym} 620 250 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 900 0 0 0 {name=CDN m=1 value=0.5f}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l25 lab=d_n}
C {devices/lab_pin.sym} 900 30 0 0 {name=l26 lab=vss}
T {short internal nets} 880 45 0 0 0.12 0.12 {}
C {devices/capa.sym} 1100 0 0 0 {name=CXT m=1 value=0.5f}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l27 lab=xt}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l28 lab=vss}
C {devices/capa.sym} 1300 0 0 0 {name=CXC m=1 value=0.5f}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l29 lab=xc}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l30 lab=vss}
