* The other three slices on the phase trunks, for the benches that hold one
* slice: three quarters of what the four drawn slices take in the macro's
* energy bench at typ (switched capacitance of phase_s_n 58.7, phase_l 46.2
* and strobe_n 35.2 fF), less the trunk wire and the driver's drains.
cother_s phase_s_n vss 35f
cother_l phase_l vss 27f
cother_t strobe_n vss 19f
