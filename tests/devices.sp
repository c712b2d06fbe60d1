FLEST device drive, one nfet_01v8 and one pfet_01v8 at |vgs| = |vds| = 1.8 V
* The test inserts the kit's .lib line for each section below the title.
.temp 27

vsupply vdd 0 1.8
vdrain_n drain_n 0 1.8
vdrain_p drain_p 0 0

* minimum-length devices, 0.29 um diffusion on each side
xmn drain_n vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp drain_p 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
op
let id_n_ua = abs(i(vdrain_n)) * 1e6
let id_p_ua = abs(i(vdrain_p)) * 1e6
print id_n_ua id_p_ua
.endc
.end
