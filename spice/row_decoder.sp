* Row decoder: nand2 predecode of a[5:4] and a[3:2], a nor2 for each row, and
* the wordline drivers, which take their group's wordline enable. The groups
* are the four rows of each a[5:4] predecode line.
.subckt row_decoder a5 a5_n a4 a4_n a3 a3_n a2 a2_n
+ group0 group1 group2 group3 wl_en0 wl_en1 wl_en2 wl_en3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* predecode, active low
xpa0 a5_n a4_n pa_n0 vdd vss nand2
xpa1 a5_n a4 pa_n1 vdd vss nand2
xpa2 a5 a4_n pa_n2 vdd vss nand2
xpa3 a5 a4 pa_n3 vdd vss nand2
xpb0 a3_n a2_n pb_n0 vdd vss nand2
xpb1 a3_n a2 pb_n1 vdd vss nand2
xpb2 a3 a2_n pb_n2 vdd vss nand2
xpb3 a3 a2 pb_n3 vdd vss nand2

* predecode lines, each across four rows
cpa0 pa_n0 vss 2f
cpa1 pa_n1 vss 2f
cpa2 pa_n2 vss 2f
cpa3 pa_n3 vss 2f
cpb0 pb_n0 vss 2f
cpb1 pb_n1 vss 2f
cpb2 pb_n2 vss 2f
cpb3 pb_n3 vss 2f

* group selects to the timing chain, which gates the wordline enables
xg0 pa_n0 group0 vdd vss inv
xg1 pa_n1 group1 vdd vss inv
xg2 pa_n2 group2 vdd vss inv
xg3 pa_n3 group3 vdd vss inv

* row selects
xn0 pa_n0 pb_n0 x0 vdd vss nor2
xn1 pa_n0 pb_n1 x1 vdd vss nor2
xn2 pa_n0 pb_n2 x2 vdd vss nor2
xn3 pa_n0 pb_n3 x3 vdd vss nor2
xn4 pa_n1 pb_n0 x4 vdd vss nor2
xn5 pa_n1 pb_n1 x5 vdd vss nor2
xn6 pa_n1 pb_n2 x6 vdd vss nor2
xn7 pa_n1 pb_n3 x7 vdd vss nor2
xn8 pa_n2 pb_n0 x8 vdd vss nor2
xn9 pa_n2 pb_n1 x9 vdd vss nor2
xn10 pa_n2 pb_n2 x10 vdd vss nor2
xn11 pa_n2 pb_n3 x11 vdd vss nor2
xn12 pa_n3 pb_n0 x12 vdd vss nor2
xn13 pa_n3 pb_n1 x13 vdd vss nor2
xn14 pa_n3 pb_n2 x14 vdd vss nor2
xn15 pa_n3 pb_n3 x15 vdd vss nor2

xd0 x0 wl_en0 wl0 vdd vss wl_driver
xd1 x1 wl_en0 wl1 vdd vss wl_driver
xd2 x2 wl_en0 wl2 vdd vss wl_driver
xd3 x3 wl_en0 wl3 vdd vss wl_driver
xd4 x4 wl_en1 wl4 vdd vss wl_driver
xd5 x5 wl_en1 wl5 vdd vss wl_driver
xd6 x6 wl_en1 wl6 vdd vss wl_driver
xd7 x7 wl_en1 wl7 vdd vss wl_driver
xd8 x8 wl_en2 wl8 vdd vss wl_driver
xd9 x9 wl_en2 wl9 vdd vss wl_driver
xd10 x10 wl_en2 wl10 vdd vss wl_driver
xd11 x11 wl_en2 wl11 vdd vss wl_driver
xd12 x12 wl_en3 wl12 vdd vss wl_driver
xd13 x13 wl_en3 wl13 vdd vss wl_driver
xd14 x14 wl_en3 wl14 vdd vss wl_driver
xd15 x15 wl_en3 wl15 vdd vss wl_driver
* Group lines from the timing chain, beside row 0, to their four rows, at
* 2.5 fF for each four rows passed.
cgroup0 group0 vss 2.5f
cgroup1 group1 vss 5f
cgroup2 group2 vss 7.5f
cgroup3 group3 vss 10f
* Every wordline enable is run to the far group's length, folded where its
* group lies nearer, because phase S is timed from one dummy enable loaded
* as the far group.
cwlen0 wl_en0 vss 10f
cwlen1 wl_en1 vss 10f
cwlen2 wl_en2 vss 10f
cwlen3 wl_en3 vss 10f
.ends row_decoder
