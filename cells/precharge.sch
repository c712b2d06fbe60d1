v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=pre_n}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPT W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=bl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=pre_n}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum: restores a written bitline within the low phase} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=blb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=pre_n}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MEQ W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=blb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=bl}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=pre_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {equalizer: minimum, only evens out the pair} 580 45 0 0 0.12 0.12 {}
