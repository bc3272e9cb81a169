.subckt dac_bias VBN VBC VDD VSS
* junctions: one finger, 0.29 um of diffusion each side
* replica of the unit source XM1 (same W, L), gate on VBN so it follows the range. No cascode and no
* loop through VBC, so no zero-current state. At Vds 0.55-1 V it carries about 1.08 unit currents
* (DIBL), which the mirror ratio takes into account.
XR1 DR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pmos diode: W*L 4 um2 gives sigma(Vth) 2.9 mV, about 7 % of the branch current (VBC moves ~2 mV)
XP1 DR DR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos mirror, 28 copies of XP1 (mult = 28 scales the kit's mismatch term): 28 x 1.08 = 30 unit
* currents, 3.8 uA high, 0.95 uA low. Not one wide device: at W = 60 its Vth is 43 mV above XP1's
* and the ratio falls to 14.
XP2 VBC DR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=28 mult=28
* VBC diode: the unit cascode's W, L at 30 unit currents, so its Vgs exceeds a unit cascode's by
* about V(N) = 0.17-0.19 V (high range): every XM1 sits above vdsat + 100 mV, and its cascode keeps
* vdsat + 60 mV at OUT 0.35 V. Its 1/gm (25-70 kOhm) into the cascode gates sets VBC's time constant.
XD VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
