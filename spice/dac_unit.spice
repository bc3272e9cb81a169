.subckt dac_unit D VBN VBC VSS
* junctions: one finger, 0.29 um of diffusion each side
* source, the matching device: W*L 72 um2 gives sigma(Vth) 0.39 mV (3.356 mV um / sqrt(W*L)), about
* 1 % of I_unit at low range (1.02 % and 1.07 % in two ss, 0 C mismatch samples, limit 1.5 %);
* W/L 2 keeps weak inversion in both ranges, so the gradient cancels in the range ratio; L 6 for Rout
XM1 N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascode: L 3 for gain (unit Rout 4.5-5.6 GOhm at OUT 0.35 V, high range); W/L 0.67 for a vdsat of
* 54-67 mV; W*L 6 um2 keeps the 288 cascode gates on VBC near 4 pF
XM2 D VBC N VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
