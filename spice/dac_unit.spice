* dac_unit: one unit current sink of moolat, a source XM1 under a cascode XM2.
* I_unit = 125 nA (high range) or 31.25 nA (low range), set by VBN from dac_mirror;
* VBC from dac_bias holds N (the drain of XM1) near 0.17-0.19 V at high range.
* Junctions: single finger, 0.29 um diffusion each side (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).
.subckt dac_unit D VBN VBC VSS
* source, the matching device: W*L = 72 um2 gives sigma(Vth) = 0.39 mV (kit: 3.356 mV*um/sqrt(W*L)),
* about 1 % of I_unit at low range (ss, 0 C: 1.02 % and 1.07 % over 256 units in mismatch samples 1
* and 2, against 1.5 %); W/L = 2 keeps it in weak inversion in both ranges (same gm/Id, so the
* gradient cancels in the range ratio); L = 6 for its output resistance
XM1 N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascode: L = 3 for gain (unit Rout 4.5-5.6 GOhm with XM1 at OUT = 0.35 V, high range), W/L = 0.67
* keeps its vdsat near 54-67 mV, W*L = 6 um2 keeps the load of 288 cascode gates on VBC near 4 pF
XM2 D VBC N VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
