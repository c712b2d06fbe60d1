Net energy case: an inverter and a pfet stack toggling known loads over three reads
* tests/test_net_energy.py puts the kit's tt section under this title and
* runs the deck as run.sp in a folder of its own, as signoff does.
.param vdd=1.8
vsupply vdd_a 0 {vdd}
vground vss 0 0

* fast_in rises at 1, 6, 11 ns and so on, so fast rises twice in each read
vfast fast_in 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xfp fast fast_in vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfn fast fast_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cfast fast vss 100f

* slow rises once in each read through a stack of two pfets, the lower one
* written with its source on the output
vslow slow_in 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xsa mid vss vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsb mid slow_in slow vdd_a sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsn slow slow_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cslow slow vss 50f

.control
set num_threads=1
save vsupply#branch
foreach vector `python3 $ROOT/tools/net_energy.py saves run.sp --reads 10n 20n 30n 40n --supplies vsupply`
  save $vector
end
tran 10p 42n
set filetype=binary
write energy_nets.raw
let current = -i(vsupply)
meas tran r1 integ current from=10n to=20n
meas tran r2 integ current from=20n to=30n
meas tran r3 integ current from=30n to=40n
let read_energy_pj = 1e12 * v(vdd_a)[0] * (r1 + r2 + r3) / 3
print read_energy_pj
.endc
.end
