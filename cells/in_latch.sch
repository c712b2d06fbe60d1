v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=clk_n}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=q}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=q_n}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=clk_n}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input gate, open while clk is low} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=d}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=q_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {two units: drives four predecoder gates} 580 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l13 lab=q_n}
C {devices/lab_pin.sym} 620 280 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 620 250 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l18 lab=q}
C {devices/lab_pin.sym} 880 0 0 0 {name=l19 lab=q_n}
C {devices/lab_pin.sym} 920 0 0 0 {name=l20 lab=vdd}
T {two units: drives four predecoder gates} 880 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l21 lab=q}
C {devices/lab_pin.sym} 920 280 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 880 250 0 0 {name=l23 lab=q_n}
C {devices/lab_pin.sym} 920 250 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 20 530 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} -20 500 0 0 {name=l27 lab=clk}
C {devices/lab_pin.sym} 20 500 0 0 {name=l28 lab=vss}
T {feedback gate, closed while clk is high} -20 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l29 lab=q}
C {devices/lab_pin.sym} 320 530 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 280 500 0 0 {name=l31 lab=clk_n}
C {devices/lab_pin.sym} 320 500 0 0 {name=l32 lab=vdd}
C {devices/capa.sym} 1200 0 0 0 {name=CX m=1 value=0.5f}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l34 lab=vss}
T {short internal net} 1180 45 0 0 0.12 0.12 {}
