v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=st}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=sc}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=saen}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=sap_n}
C {devices/ipin.sym} -200 70 0 0 {name=p8 lab=sap}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=pre_n}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=vss}
T {Each side of the input pair is two separate 2/0.5 devices, the fingers of a common centroid, so that each draws its own mismatch.} 0 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1A W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=st}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=sc}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {MN1, first finger: 2/0.5, since 2/0.35 gave 5.7 mV sigma on the schematic} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1B W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=st}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=sc}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {MN1, second finger} 280 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2A W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=sc}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=st}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {MN2, first finger} 580 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2B W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=sc}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=st}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {MN2, second finger} 880 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 250 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 220 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 470 280 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 430 250 0 0 {name=l19 lab=saen}
C {devices/lab_pin.sym} 470 250 0 0 {name=l20 lab=vss}
T {tail on phase S: 1 um does as well as 2 for the gap's need, on a lighter phase S} 430 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l21 lab=head}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l22 lab=st}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l23 lab=sc}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l24 lab=vdd}
T {minimum: acts only after the phase-S gain} -20 -355 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l25 lab=head}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l26 lab=sc}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l27 lab=st}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l30 lab=head}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l31 lab=sap_n}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l32 lab=vdd}
T {head on phase L and in precharge, active low} 580 -355 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPD W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l49 lab=head}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l50 lab=head}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l51 lab=sap}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l52 lab=vdd}
T {dummy on the opposite edge, sized to take back the charge that MP6 kicks into the head: 2.6 keeps it within 45 mV of vdd at the five corners, extracted} 780 -355 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPT W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 0 {name=l34 lab=st}
C {devices/lab_pin.sym} -20 500 0 0 {name=l35 lab=pre_n}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
T {sense-node precharge} -20 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 320 530 0 0 {name=l38 lab=sc}
C {devices/lab_pin.sym} 280 500 0 0 {name=l39 lab=pre_n}
C {devices/lab_pin.sym} 320 500 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MEQ W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l41 lab=sc}
C {devices/lab_pin.sym} 620 530 0 0 {name=l42 lab=st}
C {devices/lab_pin.sym} 580 500 0 0 {name=l43 lab=pre_n}
C {devices/lab_pin.sym} 620 500 0 0 {name=l44 lab=vdd}
T {equalize} 580 545 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 250 0 0 {name=CT m=1 value=0.5f}
C {devices/lab_pin.sym} 900 220 0 0 {name=l45 lab=tail}
C {devices/lab_pin.sym} 900 280 0 0 {name=l46 lab=vss}
T {short internal nets} 880 295 0 0 0.12 0.12 {}
C {devices/capa.sym} 1100 -400 0 0 {name=CH m=1 value=0.5f}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l47 lab=head}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l48 lab=vss}
