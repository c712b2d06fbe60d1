v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=sel}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vss}
T {The wordline enable enters here, so a wordline starts and ends through two gates and never back through the row decoder.} 0 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=sel}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {nand2 stage: 16 enable inputs share one wl_en net} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPE W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {pull-up on the enable ends the window} 280 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNE W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 20 230 0 0 {name=l10 lab=xs}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {series pair, 0.63 effective} -20 245 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNS W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=xs}
C {devices/lab_pin.sym} 320 230 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l15 lab=sel}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 lab=wl}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
T {output: 32 pass gates and 8 fF of wire} 580 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l21 lab=wl}
C {devices/lab_pin.sym} 620 230 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l23 lab=x}
C {devices/lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {wide pull-down: the wordline fall ends the read window} 580 245 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 0 0 0 {name=CX m=1 value=0.5f}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 900 30 0 0 {name=l26 lab=vss}
T {short internal nets} 880 45 0 0 0.12 0.12 {}
C {devices/capa.sym} 1100 0 0 0 {name=CXS m=1 value=0.5f}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l27 lab=xs}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l28 lab=vss}
