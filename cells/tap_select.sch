v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=normal}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=test}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=write}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=c_norm}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=c_norm_n}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=c_test}
C {devices/ipin.sym} -200 120 0 0 {name=p7 lab=c_test_n}
C {devices/ipin.sym} -200 140 0 0 {name=p8 lab=c_write}
C {devices/ipin.sym} -200 160 0 0 {name=p9 lab=c_write_n}
C {devices/opin.sym} -200 180 0 0 {name=p10 lab=out}
C {devices/iopin.sym} -200 200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 220 0 0 {name=p12 lab=vss}
T {Non-inverting 3:1 selector of timing taps. The controls are one-hot and settle in the low phase, so only the taps move during an access.} 0 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=normal}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=c_norm}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {normal read tap} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=normal}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=c_norm_n}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNT W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l9 lab=test}
C {devices/lab_pin.sym} 20 280 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} -20 250 0 0 {name=l11 lab=c_test}
C {devices/lab_pin.sym} 20 250 0 0 {name=l12 lab=vss}
T {test read tap} -20 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MPT W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l13 lab=test}
C {devices/lab_pin.sym} 320 280 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 280 250 0 0 {name=l15 lab=c_test_n}
C {devices/lab_pin.sym} 320 250 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNW W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l17 lab=write}
C {devices/lab_pin.sym} 20 530 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} -20 500 0 0 {name=l19 lab=c_write}
C {devices/lab_pin.sym} 20 500 0 0 {name=l20 lab=vss}
T {write tap, whatever tm is} -20 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPW W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l21 lab=write}
C {devices/lab_pin.sym} 320 530 0 0 {name=l22 lab=out}
C {devices/lab_pin.sym} 280 500 0 0 {name=l23 lab=c_write_n}
C {devices/lab_pin.sym} 320 500 0 0 {name=l24 lab=vdd}
C {devices/capa.sym} 600 250 0 0 {name=CO m=1 value=0.5f}
C {devices/lab_pin.sym} 600 220 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 600 280 0 0 {name=l26 lab=vss}
T {short internal net} 580 295 0 0 0.12 0.12 {}
