* Dummy row: the row nor3 and wordline driver, always selected, loaded by 16
* bitcells whose bitlines are tied to vdd. Its wordline starts the timing chain.
.subckt dummy_row wl_en_n dwl vdd vss
xn vss vss wl_en_n dx vdd vss nor3
xd dx dwl vdd vss wl_driver
cdwl dwl vss 8f

xc0 vdd vdd dwl vdd vss bitcell
xc1 vdd vdd dwl vdd vss bitcell
xc2 vdd vdd dwl vdd vss bitcell
xc3 vdd vdd dwl vdd vss bitcell
xc4 vdd vdd dwl vdd vss bitcell
xc5 vdd vdd dwl vdd vss bitcell
xc6 vdd vdd dwl vdd vss bitcell
xc7 vdd vdd dwl vdd vss bitcell
xc8 vdd vdd dwl vdd vss bitcell
xc9 vdd vdd dwl vdd vss bitcell
xc10 vdd vdd dwl vdd vss bitcell
xc11 vdd vdd dwl vdd vss bitcell
xc12 vdd vdd dwl vdd vss bitcell
xc13 vdd vdd dwl vdd vss bitcell
xc14 vdd vdd dwl vdd vss bitcell
xc15 vdd vdd dwl vdd vss bitcell
.ends dummy_row
