v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=read}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=write}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=tm}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=tm_n}
C {devices/ipin.sym} -200 120 0 0 {name=p7 lab=dwl}
C {devices/opin.sym} -200 140 0 0 {name=p8 lab=pre_n}
C {devices/opin.sym} -200 160 0 0 {name=p9 lab=wl_en_n}
C {devices/opin.sym} -200 180 0 0 {name=p10 lab=we}
C {devices/opin.sym} -200 200 0 0 {name=p11 lab=mux_en_n}
C {devices/opin.sym} -200 220 0 0 {name=p12 lab=phs_n}
C {devices/opin.sym} -200 240 0 0 {name=p13 lab=phl}
C {devices/opin.sym} -200 260 0 0 {name=p14 lab=strobe}
C {devices/iopin.sym} -200 280 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -200 300 0 0 {name=p16 lab=vss}
T {The chain starts from the dummy wordline, so the window tracks the row decoder. Taps are odd stages, falling after dwl rises.} 0 -200 0 0 0.15 0.15 {}
C {nand2.sym} 0 0 0 0 {name=XCK}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -40 20 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 40 0 0 0 {name=l3 lab=ck_n}
C {devices/lab_pin.sym} -40 40 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -40 60 0 0 {name=l5 lab=vss}
T {internal clock, gated by cen} -40 100 0 0 0.12 0.12 {}
C {inv.sym} 200 0 0 0 {name=XCKB}
C {devices/lab_pin.sym} 160 0 0 0 {name=l6 lab=ck_n}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=ck}
C {devices/lab_pin.sym} 160 20 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 160 40 0 0 {name=l9 lab=vss}
C {inv8.sym} 400 0 0 0 {name=XPRE}
C {devices/lab_pin.sym} 360 0 0 0 {name=l10 lab=ck_n}
C {devices/lab_pin.sym} 440 0 0 0 {name=l11 lab=pre_n}
C {devices/lab_pin.sym} 360 20 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 360 40 0 0 {name=l13 lab=vss}
T {precharge off for the access} 360 100 0 0 0.12 0.12 {}
C {inv.sym} 0 300 0 0 {name=XS1}
C {devices/lab_pin.sym} -40 300 0 0 {name=l14 lab=dwl}
C {devices/lab_pin.sym} 40 300 0 0 {name=l15 lab=s1}
C {devices/lab_pin.sym} -40 320 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -40 340 0 0 {name=l17 lab=vss}
C {inv.sym} 200 300 0 0 {name=XS2}
C {devices/lab_pin.sym} 160 300 0 0 {name=l18 lab=s1}
C {devices/lab_pin.sym} 240 300 0 0 {name=l19 lab=s2}
C {devices/lab_pin.sym} 160 320 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 160 340 0 0 {name=l21 lab=vss}
C {inv.sym} 400 300 0 0 {name=XS3}
C {devices/lab_pin.sym} 360 300 0 0 {name=l22 lab=s2}
C {devices/lab_pin.sym} 440 300 0 0 {name=l23 lab=s3}
C {devices/lab_pin.sym} 360 320 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 360 340 0 0 {name=l25 lab=vss}
C {inv.sym} 600 300 0 0 {name=XS4}
C {devices/lab_pin.sym} 560 300 0 0 {name=l26 lab=s3}
C {devices/lab_pin.sym} 640 300 0 0 {name=l27 lab=s4}
C {devices/lab_pin.sym} 560 320 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 560 340 0 0 {name=l29 lab=vss}
C {inv.sym} 800 300 0 0 {name=XS5}
C {devices/lab_pin.sym} 760 300 0 0 {name=l30 lab=s4}
C {devices/lab_pin.sym} 840 300 0 0 {name=l31 lab=s5}
C {devices/lab_pin.sym} 760 320 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 760 340 0 0 {name=l33 lab=vss}
C {inv.sym} 1000 300 0 0 {name=XS6}
C {devices/lab_pin.sym} 960 300 0 0 {name=l34 lab=s5}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l35 lab=s6}
C {devices/lab_pin.sym} 960 320 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 960 340 0 0 {name=l37 lab=vss}
C {inv.sym} 1200 300 0 0 {name=XS7}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l38 lab=s6}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l39 lab=s7}
C {devices/lab_pin.sym} 1160 320 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1160 340 0 0 {name=l41 lab=vss}
C {inv.sym} 1400 300 0 0 {name=XS8}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l42 lab=s7}
C {devices/lab_pin.sym} 1440 300 0 0 {name=l43 lab=s8}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1360 340 0 0 {name=l45 lab=vss}
C {inv.sym} 1600 300 0 0 {name=XS9}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l46 lab=s8}
C {devices/lab_pin.sym} 1640 300 0 0 {name=l47 lab=s9}
C {devices/lab_pin.sym} 1560 320 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1560 340 0 0 {name=l49 lab=vss}
C {inv.sym} 1800 300 0 0 {name=XS10}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l50 lab=s9}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l51 lab=s10}
C {devices/lab_pin.sym} 1760 320 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1760 340 0 0 {name=l53 lab=vss}
C {inv.sym} 2000 300 0 0 {name=XS11}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l54 lab=s10}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l55 lab=s11}
C {devices/lab_pin.sym} 1960 320 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1960 340 0 0 {name=l57 lab=vss}
C {inv.sym} 2200 300 0 0 {name=XS12}
C {devices/lab_pin.sym} 2160 300 0 0 {name=l58 lab=s11}
C {devices/lab_pin.sym} 2240 300 0 0 {name=l59 lab=s12}
C {devices/lab_pin.sym} 2160 320 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2160 340 0 0 {name=l61 lab=vss}
C {inv.sym} 2400 300 0 0 {name=XS13}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l62 lab=s12}
C {devices/lab_pin.sym} 2440 300 0 0 {name=l63 lab=s13}
C {devices/lab_pin.sym} 2360 320 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 2360 340 0 0 {name=l65 lab=vss}
C {inv.sym} 2600 300 0 0 {name=XS14}
C {devices/lab_pin.sym} 2560 300 0 0 {name=l66 lab=s13}
C {devices/lab_pin.sym} 2640 300 0 0 {name=l67 lab=s14}
C {devices/lab_pin.sym} 2560 320 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2560 340 0 0 {name=l69 lab=vss}
T {like stages: unit inverters from the dummy wordline} 0 400 0 0 0.12 0.12 {}
C {nor2.sym} 0 600 0 0 {name=XCN}
C {devices/lab_pin.sym} -40 600 0 0 {name=l70 lab=write}
C {devices/lab_pin.sym} -40 620 0 0 {name=l71 lab=tm}
C {devices/lab_pin.sym} 40 600 0 0 {name=l72 lab=c_norm}
C {devices/lab_pin.sym} -40 640 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -40 660 0 0 {name=l74 lab=vss}
T {one-hot tap choice, set in the low phase} -40 700 0 0 0.12 0.12 {}
C {nor2.sym} 200 600 0 0 {name=XCT}
C {devices/lab_pin.sym} 160 600 0 0 {name=l75 lab=write}
C {devices/lab_pin.sym} 160 620 0 0 {name=l76 lab=tm_n}
C {devices/lab_pin.sym} 240 600 0 0 {name=l77 lab=c_test}
C {devices/lab_pin.sym} 160 640 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 160 660 0 0 {name=l79 lab=vss}
C {inv.sym} 400 600 0 0 {name=XCNI}
C {devices/lab_pin.sym} 360 600 0 0 {name=l80 lab=c_norm}
C {devices/lab_pin.sym} 440 600 0 0 {name=l81 lab=c_norm_n}
C {devices/lab_pin.sym} 360 620 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 360 640 0 0 {name=l83 lab=vss}
C {inv.sym} 600 600 0 0 {name=XCTI}
C {devices/lab_pin.sym} 560 600 0 0 {name=l84 lab=c_test}
C {devices/lab_pin.sym} 640 600 0 0 {name=l85 lab=c_test_n}
C {devices/lab_pin.sym} 560 620 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 560 640 0 0 {name=l87 lab=vss}
C {inv.sym} 800 600 0 0 {name=XCWI}
C {devices/lab_pin.sym} 760 600 0 0 {name=l88 lab=write}
C {devices/lab_pin.sym} 840 600 0 0 {name=l89 lab=c_write_n}
C {devices/lab_pin.sym} 760 620 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 760 640 0 0 {name=l91 lab=vss}
C {tap_select.sym} 1000 600 0 0 {name=XSEL}
C {devices/lab_pin.sym} 960 600 0 0 {name=l92 lab=s13}
C {devices/lab_pin.sym} 960 620 0 0 {name=l93 lab=s1}
C {devices/lab_pin.sym} 960 640 0 0 {name=l94 lab=s13}
C {devices/lab_pin.sym} 960 660 0 0 {name=l95 lab=c_norm}
C {devices/lab_pin.sym} 960 680 0 0 {name=l96 lab=c_norm_n}
C {devices/lab_pin.sym} 960 700 0 0 {name=l97 lab=c_test}
C {devices/lab_pin.sym} 960 720 0 0 {name=l98 lab=c_test_n}
C {devices/lab_pin.sym} 960 740 0 0 {name=l99 lab=write}
C {devices/lab_pin.sym} 960 760 0 0 {name=l100 lab=c_write_n}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l101 lab=m}
C {devices/lab_pin.sym} 960 780 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 960 800 0 0 {name=l103 lab=vss}
T {normal read s13, test read s1, write s13. The decode path adds a fixed delay to both read windows, so the test tap sits early to give half the window.} 960 850 0 0 0.12 0.12 {}
C {nand2.sym} 0 1000 0 0 {name=XD1}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l104 lab=m}
C {devices/lab_pin.sym} -40 1020 0 0 {name=l105 lab=done_n}
C {devices/lab_pin.sym} 40 1000 0 0 {name=l106 lab=done}
C {devices/lab_pin.sym} -40 1040 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} -40 1060 0 0 {name=l108 lab=vss}
T {done holds the end until clk falls} -40 1100 0 0 0.12 0.12 {}
C {nand2.sym} 200 1000 0 0 {name=XD2}
C {devices/lab_pin.sym} 160 1000 0 0 {name=l109 lab=ck}
C {devices/lab_pin.sym} 160 1020 0 0 {name=l110 lab=done}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l111 lab=done_n}
C {devices/lab_pin.sym} 160 1040 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 160 1060 0 0 {name=l113 lab=vss}
C {nand3.sym} 400 1000 0 0 {name=XWE}
C {devices/lab_pin.sym} 360 1000 0 0 {name=l114 lab=ck}
C {devices/lab_pin.sym} 360 1020 0 0 {name=l115 lab=m}
C {devices/lab_pin.sym} 360 1040 0 0 {name=l116 lab=done_n}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l117 lab=wl_off}
C {devices/lab_pin.sym} 360 1060 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 360 1080 0 0 {name=l119 lab=vss}
T {wordline enable: clk high until the end} 360 1120 0 0 0.12 0.12 {}
C {inv4.sym} 600 1000 0 0 {name=XWE1}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l120 lab=wl_off}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l121 lab=wl_on}
C {devices/lab_pin.sym} 560 1020 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 560 1040 0 0 {name=l123 lab=vss}
C {inv8.sym} 800 1000 0 0 {name=XWEN}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l124 lab=wl_on}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l125 lab=wl_en_n}
C {devices/lab_pin.sym} 760 1020 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l127 lab=vss}
T {drives 17 row gates} 760 1100 0 0 0.12 0.12 {}
C {nand2.sym} 1000 1000 0 0 {name=XWR}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l128 lab=wl_on}
C {devices/lab_pin.sym} 960 1020 0 0 {name=l129 lab=write}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=l130 lab=we_n}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 960 1060 0 0 {name=l132 lab=vss}
T {write drivers follow the wordline enable} 960 1100 0 0 0.12 0.12 {}
C {inv4.sym} 1200 1000 0 0 {name=XWRB}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l133 lab=we_n}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l134 lab=we}
C {devices/lab_pin.sym} 1160 1020 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1160 1040 0 0 {name=l136 lab=vss}
C {nand3.sym} 0 1300 0 0 {name=XPS}
C {devices/lab_pin.sym} -40 1300 0 0 {name=l137 lab=s1}
C {devices/lab_pin.sym} -40 1320 0 0 {name=l138 lab=done}
C {devices/lab_pin.sym} -40 1340 0 0 {name=l139 lab=read}
C {devices/lab_pin.sym} 40 1300 0 0 {name=l140 lab=phs_n}
C {devices/lab_pin.sym} -40 1360 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} -40 1380 0 0 {name=l142 lab=vss}
T {phase S, active low: two stages after the dummy wordline falls} -40 1420 0 0 0.12 0.12 {}
C {nand2.sym} 300 1300 0 0 {name=XMX}
C {devices/lab_pin.sym} 260 1300 0 0 {name=l143 lab=ck}
C {devices/lab_pin.sym} 260 1320 0 0 {name=l144 lab=phs_n}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l145 lab=mux_en_n}
C {devices/lab_pin.sym} 260 1340 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 260 1360 0 0 {name=l147 lab=vss}
T {mux closes at phase S} 260 1400 0 0 0.12 0.12 {}
C {inv.sym} 0 1600 0 0 {name=XG1}
C {devices/lab_pin.sym} -40 1600 0 0 {name=l148 lab=phs_n}
C {devices/lab_pin.sym} 40 1600 0 0 {name=l149 lab=g1}
C {devices/lab_pin.sym} -40 1620 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} -40 1640 0 0 {name=l151 lab=vss}
T {gap: phase L three stages after phase S} -40 1700 0 0 0.12 0.12 {}
C {inv.sym} 200 1600 0 0 {name=XG2}
C {devices/lab_pin.sym} 160 1600 0 0 {name=l152 lab=g1}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l153 lab=g2}
C {devices/lab_pin.sym} 160 1620 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 160 1640 0 0 {name=l155 lab=vss}
C {inv4.sym} 400 1600 0 0 {name=XG3}
C {devices/lab_pin.sym} 360 1600 0 0 {name=l156 lab=g2}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l157 lab=phl}
C {devices/lab_pin.sym} 360 1620 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 360 1640 0 0 {name=l159 lab=vss}
C {inv.sym} 600 1600 0 0 {name=XT1}
C {devices/lab_pin.sym} 560 1600 0 0 {name=l160 lab=phl}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l161 lab=t1}
C {devices/lab_pin.sym} 560 1620 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 560 1640 0 0 {name=l163 lab=vss}
T {read strobe: after phase L, off at once when clk falls} 560 1700 0 0 0.12 0.12 {}
C {nor2.sym} 800 1600 0 0 {name=XT2}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l164 lab=t1}
C {devices/lab_pin.sym} 760 1620 0 0 {name=l165 lab=ck_n}
C {devices/lab_pin.sym} 840 1600 0 0 {name=l166 lab=st0}
C {devices/lab_pin.sym} 760 1640 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 760 1660 0 0 {name=l168 lab=vss}
C {inv.sym} 1000 1600 0 0 {name=XT3}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l169 lab=st0}
C {devices/lab_pin.sym} 1040 1600 0 0 {name=l170 lab=st1}
C {devices/lab_pin.sym} 960 1620 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 960 1640 0 0 {name=l172 lab=vss}
C {inv4.sym} 1200 1600 0 0 {name=XT4}
C {devices/lab_pin.sym} 1160 1600 0 0 {name=l173 lab=st1}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l174 lab=strobe}
C {devices/lab_pin.sym} 1160 1620 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1160 1640 0 0 {name=l176 lab=vss}
C {devices/capa.sym} 0 1900 0 0 {name=C_ck m=1 value=0.5f}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l177 lab=ck}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l178 lab=vss}
C {devices/capa.sym} 100 1900 0 0 {name=C_ck_n m=1 value=0.5f}
C {devices/lab_pin.sym} 100 1870 0 0 {name=l179 lab=ck_n}
C {devices/lab_pin.sym} 100 1930 0 0 {name=l180 lab=vss}
C {devices/capa.sym} 200 1900 0 0 {name=C_s1 m=1 value=0.5f}
C {devices/lab_pin.sym} 200 1870 0 0 {name=l181 lab=s1}
C {devices/lab_pin.sym} 200 1930 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 300 1900 0 0 {name=C_s2 m=1 value=0.5f}
C {devices/lab_pin.sym} 300 1870 0 0 {name=l183 lab=s2}
C {devices/lab_pin.sym} 300 1930 0 0 {name=l184 lab=vss}
C {devices/capa.sym} 400 1900 0 0 {name=C_s3 m=1 value=0.5f}
C {devices/lab_pin.sym} 400 1870 0 0 {name=l185 lab=s3}
C {devices/lab_pin.sym} 400 1930 0 0 {name=l186 lab=vss}
C {devices/capa.sym} 500 1900 0 0 {name=C_s4 m=1 value=0.5f}
C {devices/lab_pin.sym} 500 1870 0 0 {name=l187 lab=s4}
C {devices/lab_pin.sym} 500 1930 0 0 {name=l188 lab=vss}
C {devices/capa.sym} 600 1900 0 0 {name=C_s5 m=1 value=0.5f}
C {devices/lab_pin.sym} 600 1870 0 0 {name=l189 lab=s5}
C {devices/lab_pin.sym} 600 1930 0 0 {name=l190 lab=vss}
C {devices/capa.sym} 700 1900 0 0 {name=C_s6 m=1 value=0.5f}
C {devices/lab_pin.sym} 700 1870 0 0 {name=l191 lab=s6}
C {devices/lab_pin.sym} 700 1930 0 0 {name=l192 lab=vss}
C {devices/capa.sym} 800 1900 0 0 {name=C_s7 m=1 value=0.5f}
C {devices/lab_pin.sym} 800 1870 0 0 {name=l193 lab=s7}
C {devices/lab_pin.sym} 800 1930 0 0 {name=l194 lab=vss}
C {devices/capa.sym} 900 1900 0 0 {name=C_s8 m=1 value=0.5f}
C {devices/lab_pin.sym} 900 1870 0 0 {name=l195 lab=s8}
C {devices/lab_pin.sym} 900 1930 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 1000 1900 0 0 {name=C_s9 m=1 value=0.5f}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=l197 lab=s9}
C {devices/lab_pin.sym} 1000 1930 0 0 {name=l198 lab=vss}
C {devices/capa.sym} 1100 1900 0 0 {name=C_s10 m=1 value=0.5f}
C {devices/lab_pin.sym} 1100 1870 0 0 {name=l199 lab=s10}
C {devices/lab_pin.sym} 1100 1930 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 1200 1900 0 0 {name=C_s11 m=1 value=0.5f}
C {devices/lab_pin.sym} 1200 1870 0 0 {name=l201 lab=s11}
C {devices/lab_pin.sym} 1200 1930 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 1300 1900 0 0 {name=C_s12 m=1 value=0.5f}
C {devices/lab_pin.sym} 1300 1870 0 0 {name=l203 lab=s12}
C {devices/lab_pin.sym} 1300 1930 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 1400 1900 0 0 {name=C_s13 m=1 value=0.5f}
C {devices/lab_pin.sym} 1400 1870 0 0 {name=l205 lab=s13}
C {devices/lab_pin.sym} 1400 1930 0 0 {name=l206 lab=vss}
C {devices/capa.sym} 1500 1900 0 0 {name=C_s14 m=1 value=0.5f}
C {devices/lab_pin.sym} 1500 1870 0 0 {name=l207 lab=s14}
C {devices/lab_pin.sym} 1500 1930 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 1600 1900 0 0 {name=C_c_norm m=1 value=0.5f}
C {devices/lab_pin.sym} 1600 1870 0 0 {name=l209 lab=c_norm}
C {devices/lab_pin.sym} 1600 1930 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 1700 1900 0 0 {name=C_c_test m=1 value=0.5f}
C {devices/lab_pin.sym} 1700 1870 0 0 {name=l211 lab=c_test}
C {devices/lab_pin.sym} 1700 1930 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 1800 1900 0 0 {name=C_c_norm_n m=1 value=0.5f}
C {devices/lab_pin.sym} 1800 1870 0 0 {name=l213 lab=c_norm_n}
C {devices/lab_pin.sym} 1800 1930 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 1900 1900 0 0 {name=C_c_test_n m=1 value=0.5f}
C {devices/lab_pin.sym} 1900 1870 0 0 {name=l215 lab=c_test_n}
C {devices/lab_pin.sym} 1900 1930 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 2000 1900 0 0 {name=C_c_write_n m=1 value=0.5f}
C {devices/lab_pin.sym} 2000 1870 0 0 {name=l217 lab=c_write_n}
C {devices/lab_pin.sym} 2000 1930 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 2100 1900 0 0 {name=C_m m=1 value=0.5f}
C {devices/lab_pin.sym} 2100 1870 0 0 {name=l219 lab=m}
C {devices/lab_pin.sym} 2100 1930 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 2200 1900 0 0 {name=C_done m=1 value=0.5f}
C {devices/lab_pin.sym} 2200 1870 0 0 {name=l221 lab=done}
C {devices/lab_pin.sym} 2200 1930 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 2300 1900 0 0 {name=C_done_n m=1 value=0.5f}
C {devices/lab_pin.sym} 2300 1870 0 0 {name=l223 lab=done_n}
C {devices/lab_pin.sym} 2300 1930 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 2400 1900 0 0 {name=C_wl_off m=1 value=0.5f}
C {devices/lab_pin.sym} 2400 1870 0 0 {name=l225 lab=wl_off}
C {devices/lab_pin.sym} 2400 1930 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 2500 1900 0 0 {name=C_wl_on m=1 value=0.5f}
C {devices/lab_pin.sym} 2500 1870 0 0 {name=l227 lab=wl_on}
C {devices/lab_pin.sym} 2500 1930 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 2600 1900 0 0 {name=C_we_n m=1 value=0.5f}
C {devices/lab_pin.sym} 2600 1870 0 0 {name=l229 lab=we_n}
C {devices/lab_pin.sym} 2600 1930 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 2700 1900 0 0 {name=C_g1 m=1 value=0.5f}
C {devices/lab_pin.sym} 2700 1870 0 0 {name=l231 lab=g1}
C {devices/lab_pin.sym} 2700 1930 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 2800 1900 0 0 {name=C_g2 m=1 value=0.5f}
C {devices/lab_pin.sym} 2800 1870 0 0 {name=l233 lab=g2}
C {devices/lab_pin.sym} 2800 1930 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 2900 1900 0 0 {name=C_t1 m=1 value=0.5f}
C {devices/lab_pin.sym} 2900 1870 0 0 {name=l235 lab=t1}
C {devices/lab_pin.sym} 2900 1930 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 3000 1900 0 0 {name=C_st0 m=1 value=0.5f}
C {devices/lab_pin.sym} 3000 1870 0 0 {name=l237 lab=st0}
C {devices/lab_pin.sym} 3000 1930 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 3100 1900 0 0 {name=C_st1 m=1 value=0.5f}
C {devices/lab_pin.sym} 3100 1870 0 0 {name=l239 lab=st1}
C {devices/lab_pin.sym} 3100 1930 0 0 {name=l240 lab=vss}
T {short internal nets} 0 1960 0 0 0.12 0.12 {}
