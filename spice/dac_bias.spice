.subckt dac_bias VBN VBC VDG VDD VSS
* junctions: one finger, 0.29 um of diffusion each side
* unit-source replica (XM1's W and L) with its gate on VBN, so that it follows the range; it has no
* cascode and no loop through VBC, to avoid a zero-current state, and carries about 1.08 unit
* currents at Vds 0.55-1 V (DIBL), which the mirror ratio allows for
XR1 DR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pmos diode: W*L 4 um2 gives sigma(Vth) 2.9 mV, about 7 % of the branch current (VBC moves ~2 mV)
XP1 DR DR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos mirror of 28 copies of XP1 for 28 x 1.08 = 30 unit currents (3.8 uA high, 0.95 uA low), with
* mult = 28 to scale the kit's mismatch term; copies rather than one device at W = 60, whose Vth is
* 43 mV above XP1's and drops the ratio to 14
XP2 VBC DR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=28 mult=28
* VBC diode: the unit cascode's W and L at 30 unit currents, so its Vgs exceeds a unit cascode's by
* about V(N) = 0.17-0.19 V (high range), every XM1 sits above vdsat + 100 mV and its cascode keeps
* vdsat + 60 mV at OUT 0.35 V; its 1/gm (25-70 kOhm) into the cascode gates sets VBC's time constant
XD VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dump-gate level: VDG is made as Y plus the Vgs of a dump-switch replica at the switches' current
* density, because a dumped group's S sits at VDG less its dump switch's Vgs; made on VBC's branch,
* VDG would reach 1.55 V and take XP2 out of saturation at 1.6 V, 0 C
* 8 copies of XP1: about 8.6 unit currents, 1.1 uA high, 0.27 uA low
XP3 VDG DR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
* dump-switch replica: 8 fingers of 0.42 um at L 0.2, about one unit current a finger; nf = 8
* because one 3.36 um finger simulates 22 mV more Vgs than the eight that are drawn
XRD VDG VDG Y VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.2 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* unit-source copy at 8 unit currents: Y (0.53-0.61 V) lies near OUT, so S moves under 0.1 V when a
* group is steered and its drain wiring puts little charge into VBN
XY Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* VDG decoupling, about 5 pF: a full-scale step back to 0 charges about 360 fC of dump gates from
* VDG, which sagged 0.2 V on 1.7 pF and pulled the dumped groups' S nodes with it; more would slow
* VDG's recovery at low range (about 260 kOhm into it)
XC VSS VDG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6
.ends
