* dac_bias: cascode bias VBC of moolat for the 256 array cascodes and the 32 of dac_mirror.
* A replica of one unit source (gate on VBN, so it follows the range) sets the current; a PMOS mirror
* of 1:28 feeds it into XD, a copy of the unit cascode XM2 run at 30 unit currents. XD's Vgs exceeds
* that of a unit cascode at one unit current by about V(N) = 0.17-0.19 V (high range), so VBC holds
* XM1 of every unit above its vdsat + 100 mV and leaves its cascode vdsat + 60 mV at OUT = 0.35 V.
* From VDD: about 31.3 unit currents, 3.9 uA high range, 0.98 uA low range; XD takes 30 of them.
* No loop through VBC, so no zero-current state: the branch conducts as soon as VBN is up.
* Junctions: single finger, 0.29 um diffusion each side.
.subckt dac_bias VBN VBC VDD VSS
* replica of one unit source XM1 (same W, L); at Vds 0.55-1 V (no cascode, so no zero-current state)
* it carries about 1.08 unit currents (DIBL), which the mirror ratio below takes into account
XR1 DR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PMOS diode: W*L = 4 um2 gives sigma(Vth) 2.9 mV, about 7 % of the branch current (moves VBC ~2 mV)
XP1 DR DR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS mirror, 28 copies of XP1 (m = 28; mult = 28 scales the kit's mismatch term). Not one wide
* device: at W = 60 its Vth is 43 mV above XP1's and the ratio falls to 14.
* 28 x 1.08 = 30 unit currents: 3.8 uA high, 0.95 uA low
XP2 VBC DR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=28 mult=28
* VBC diode: same W, L as the unit cascode XM2, at 30 unit currents (moderate inversion); its 1/gm
* (25-70 kOhm) into the cascode gates sets VBC's time constant
XD VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
