* Dummy row: a wordline driver like a real row's, always selected, enabled
* from the clock alone so that its wordline stays up through the high phase.
* Its cells have their supply and bitlines on vss, so no current flows
* through them. All 16 of their access channels invert as the wordline
* rises, like the low-side channels of a real row's 16 cells, so 8 cells
* load the dummy wordline as a row does.
.subckt dummy_row dummy_en dwl vdd vss
xd vdd dummy_en dwl vdd vss wl_driver
cdwl dwl vss 8f

xc0 vss vss dwl vss vss bitcell
xc1 vss vss dwl vss vss bitcell
xc2 vss vss dwl vss vss bitcell
xc3 vss vss dwl vss vss bitcell
xc4 vss vss dwl vss vss bitcell
xc5 vss vss dwl vss vss bitcell
xc6 vss vss dwl vss vss bitcell
xc7 vss vss dwl vss vss bitcell
.ends dummy_row
