* Pin drivers, the macro and the load on q, for the whole-macro decks
* bench drivers on their own supply: a unit inverter and a four-unit one
.subckt driver in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv4
.ends driver

xdclk clk_src clk vdrive vss driver
xdcen cen_src cen vdrive vss driver
xdwen wen_src wen vdrive vss driver
xdtm tm_src tm vdrive vss driver
xda5 a5_src a5 vdrive vss driver
xda4 a4_src a4 vdrive vss driver
xda3 a3_src a3 vdrive vss driver
xda2 a2_src a2 vdrive vss driver
xda1 a1_src a1 vdrive vss driver
xda0 a0_src a0 vdrive vss driver
xdd3 d3_src d3 vdrive vss driver
xdd2 d2_src d2 vdrive vss driver
xdd1 d1_src d1 vdrive vss driver
xdd0 d0_src d0 vdrive vss driver

xflest clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 tm q3 q2 q1 q0 vdd vss flest

* each q drives a four-unit gate and 10 fF of wire
xload3 q3 qload3 vdrive vss inv4
xload2 q2 qload2 vdrive vss inv4
xload1 q1 qload1 vdrive vss inv4
xload0 q0 qload0 vdrive vss inv4
cq3 q3 vss 10f
cq2 q2 vss 10f
cq1 q1 vss 10f
cq0 q0 vss 10f

* q starts at 0 in every slice. The operating point strobes the output latch
* with dl low, because the latch's own nodes have other names in the drawn
* slice's extraction than in its schematic.
.ic v(xflest.xcore.xslice0.strobe)={vdd} v(xflest.xcore.xslice0.dl)=0 v(xflest.xcore.xslice0.dlb)={vdd}
.ic v(xflest.xcore.xslice1.strobe)={vdd} v(xflest.xcore.xslice1.dl)=0 v(xflest.xcore.xslice1.dlb)={vdd}
.ic v(xflest.xcore.xslice2.strobe)={vdd} v(xflest.xcore.xslice2.dl)=0 v(xflest.xcore.xslice2.dlb)={vdd}
.ic v(xflest.xcore.xslice3.strobe)={vdd} v(xflest.xcore.xslice3.dl)=0 v(xflest.xcore.xslice3.dlb)={vdd}
