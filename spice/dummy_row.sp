* Dummy row: a quarter of a row on a quarter of a wordline driver, always
* selected and enabled from the clock alone, so that its wordline stays up
* through the high phase. Its cells have their supply and bitlines on vss,
* so no current flows through them. All four of their access channels
* invert as the wordline rises, like the low-side channels of a real row's
* cells, so 2 cells and the chain's first gate load the dummy wordline as
* a quarter of a row does.
.subckt dummy_row dummy_en dwl vdd vss
* Driver: the wordline driver's nand2 with its select high, and a quarter
* of its inverter. The nand's pull-down is two thirds of a row driver's, so
* the dummy wordline crosses 50% within 31 ps of a real one at every corner.
xmpe x dummy_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmne x dummy_en xs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmns xs vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp2 dwl x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.63 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn2 dwl x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
cx x vss 0.5f
cxs xs vss 0.5f
cdwl dwl vss 2f

xc0 vss vss dwl vss vss bitcell
xc1 vss vss dwl vss vss bitcell
.ends dummy_row
