v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} -200 20 0 0 {name=p2 lab=wl}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first stage, two units: quick edges into the output stage} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l10 lab=wl}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
T {output: 32 pass gates and 8 fF of wire} 280 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN2 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=wl}
C {devices/lab_pin.sym} 320 230 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {wide pull-down: the wordline fall ends the read window} 280 245 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 0 0 0 {name=CX m=1 value=0.5f}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 600 30 0 0 {name=l18 lab=vss}
T {short internal net} 580 45 0 0 0.12 0.12 {}
