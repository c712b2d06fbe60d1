v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} -200 20 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=6.72 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {twice the nmos for about equal edges} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {eight units: drives precharge and every row gate} -20 195 0 0 0.12 0.12 {}
