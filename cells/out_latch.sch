v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=st}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=sc}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPT W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=nt}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=st}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {weak pull-up and strong pull-down put the threshold below the high node's droop} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNT W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l5 lab=nt}
C {devices/lab_pin.sym} 20 280 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l7 lab=st}
C {devices/lab_pin.sym} 20 250 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l10 lab=nc}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=sc}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MNC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l13 lab=nc}
C {devices/lab_pin.sym} 320 280 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 250 0 0 {name=l15 lab=sc}
C {devices/lab_pin.sym} 320 250 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPS1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 lab=set_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=strobe}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
T {set: strobe and sc low} 580 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPS2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l22 lab=set_n}
C {devices/lab_pin.sym} 880 0 0 0 {name=l23 lab=nc}
C {devices/lab_pin.sym} 920 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MNS1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l25 lab=set_n}
C {devices/lab_pin.sym} 620 280 0 0 {name=l26 lab=xs}
C {devices/lab_pin.sym} 580 250 0 0 {name=l27 lab=strobe}
C {devices/lab_pin.sym} 620 250 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MNS2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l29 lab=xs}
C {devices/lab_pin.sym} 920 280 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 250 0 0 {name=l31 lab=nc}
C {devices/lab_pin.sym} 920 250 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l34 lab=reset_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l35 lab=strobe}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l36 lab=vdd}
T {reset: strobe and st low} 1180 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPR2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l38 lab=reset_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l39 lab=nt}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MNR1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l41 lab=reset_n}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l42 lab=xr}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l43 lab=strobe}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MNR2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l45 lab=xr}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l47 lab=nt}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPL1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l50 lab=qi}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=set_n}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {set-reset latch of two nand2} -20 645 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPL2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 320 630 0 0 {name=l54 lab=qi}
C {devices/lab_pin.sym} 280 600 0 0 {name=l55 lab=qi_n}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MNL1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 0 {name=l57 lab=qi}
C {devices/lab_pin.sym} 20 880 0 0 {name=l58 lab=xl1}
C {devices/lab_pin.sym} -20 850 0 0 {name=l59 lab=set_n}
C {devices/lab_pin.sym} 20 850 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 850 0 0 {name=MNL2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 820 0 0 {name=l61 lab=xl1}
C {devices/lab_pin.sym} 320 880 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 280 850 0 0 {name=l63 lab=qi_n}
C {devices/lab_pin.sym} 320 850 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPL3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 620 630 0 0 {name=l66 lab=qi_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l67 lab=reset_n}
C {devices/lab_pin.sym} 620 600 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPL4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 920 630 0 0 {name=l70 lab=qi_n}
C {devices/lab_pin.sym} 880 600 0 0 {name=l71 lab=qi}
C {devices/lab_pin.sym} 920 600 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=MNL3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 820 0 0 {name=l73 lab=qi_n}
C {devices/lab_pin.sym} 620 880 0 0 {name=l74 lab=xl2}
C {devices/lab_pin.sym} 580 850 0 0 {name=l75 lab=reset_n}
C {devices/lab_pin.sym} 620 850 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=MNL4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 0 {name=l77 lab=xl2}
C {devices/lab_pin.sym} 920 880 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 880 850 0 0 {name=l79 lab=qi}
C {devices/lab_pin.sym} 920 850 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPQ W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l83 lab=qi_n}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
T {q driver: two units for the pin load} 1180 645 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=MNQ W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l87 lab=qi_n}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 1500 600 0 0 {name=CXS m=1 value=0.5f}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l89 lab=xs}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l90 lab=vss}
T {short internal nets} 1480 645 0 0 0.12 0.12 {}
C {devices/capa.sym} 1700 600 0 0 {name=CXR m=1 value=0.5f}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l91 lab=xr}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 1900 600 0 0 {name=CX1 m=1 value=0.5f}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l93 lab=xl1}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 2100 600 0 0 {name=CX2 m=1 value=0.5f}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l95 lab=xl2}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l96 lab=vss}
