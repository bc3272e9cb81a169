.subckt dac_bias VBN VBC VDG PD HOLD HOLD_N DUMMY_ON RESTART VDD VSS
* junctions: one finger, 0.29 um of diffusion each side
* unit-source replica (XM1's W and L) with its gate on VBN, so that it follows the range; it has no
* cascode and no loop through VBC, to avoid a zero-current state, and carries about 1.08 unit
* currents at Vds 0.55-1 V (DIBL), which the mirror ratio allows for
XR1 DR VBN RS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pmos diode: W*L 4 um2 gives sigma(Vth) 2.9 mV, about 7 % of the branch current (VBC moves ~2 mV)
XP1 P1D DR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos mirror of 28 copies of XP1 for 28 x 1.08 = 30 unit currents (3.8 uA high, 0.95 uA low), with
* mult = 28 to scale the kit's mismatch term; copies rather than one device at W = 60, whose Vth is
* 43 mV above XP1's and drops the ratio to 14
XP2 P2D DR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=28 mult=28
* VBC diode: the unit cascode's W and L at 30 unit currents, so its Vgs exceeds a unit cascode's by
* about V(N) = 0.17-0.19 V (high range), every XM1 sits above vdsat + 100 mV and its cascode keeps
* vdsat + 60 mV at OUT 0.35 V; its 1/gm (25-70 kOhm) into the cascode gates sets VBC's time constant
XD VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dump-gate level: VDG is made as Y plus the Vgs of a dump-switch replica at the switches' current
* density, because a dumped group's S sits at VDG less its dump switch's Vgs; made on VBC's branch,
* VDG would reach 1.55 V and take XP2 out of saturation at 1.6 V, 0 C
* 8 copies of XP1: about 8.6 unit currents, 1.1 uA high, 0.27 uA low
XP3 P3D DR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
* dump-switch replica: 8 fingers of 0.42 um at L 0.2, about one unit current a finger; nf = 8
* because one 3.36 um finger simulates 22 mV more Vgs than the eight that are drawn
XRD VDG VDG RDS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.2 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* unit-source copy at 8 unit currents: Y (0.53-0.61 V) lies near OUT, so S moves under 0.1 V when a
* group is steered and its drain wiring puts little charge into VBN
XY Y Y YS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* VDG decoupling, about 5 pF: a full-scale step back to 0 charges about 360 fC of dump gates from
* VDG, which sagged 0.2 V on 1.7 pF and pulled the dumped groups' S nodes with it; more would slow
* VDG's recovery at low range (about 260 kOhm into it)
XC VSS VDG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6

* power-down opens every branch in series, so that DR, VDG and Y keep their levels on their own
* capacitance and VBN, held by the mirror, draws no current in XR1 and its 36 pmos copies
* drain switches, so that the sources stay on VDD and the copies keep their Vsg while down; L 0.5
* XS1 and XS2 nmos, on in triode (Vgs at least 0.8 V, drop about 15 mV at ss, 1.6 V): as pmos
* with the gate at VSS they sat at the edge of saturation, P1D and P2D rose to their Vsg, and the
* code sweeps fell into gmin stepping; down, XS1 sees -0.8 V of Vgs
XS1 P1D BIAS_ON DR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 P2D BIAS_ON VBC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28
* XS3 pmos, since VDG reaches 1.37 V at 1.6 V; L 0.5: off at L 0.15 it leaked 3.3 nA at ff, 70 C,
* and lifted VDG by 0.34 V in 1 ms
XS3 P3D BIAS_OFF VDG VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XSR RS BIAS_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD RDS BIAS_ON Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSY YS BIAS_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBC to VSS opens every cascode; L 1 lets VBC fall over about 0.2 us, long after the holds open
XPD VBC BIAS_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* entry order: HOLD falls through one gate, the bias opens four gates after PD
XI1P PD_N PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N PD_N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P PD_D PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N PD_D PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P BIAS_ON PD_D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N BIAS_ON PD_D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P BIAS_OFF BIAS_ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N BIAS_OFF BIAS_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release timer: TIMER is held at VSS while down and charged from VDD once PD falls, so that the
* holds close after VBC and VDG are back; its own current, since after a cold start with PD high
* VBN sits at VSS and the bias has none
* five devices of L 20 in series, about 0.1 uA into 0.85 pF, 7 us to the trip at tt
XTC1 TIMER PD TC1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC2 TC1 PD TC2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC3 TC2 PD TC3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC4 TC3 PD TC4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC5 TC4 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTR TIMER PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT VSS TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
* trip: L 1 keeps the crossing current of the slow input near 1 uA
XT1P TRIP1 TIMER VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1N TRIP1 TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P TRIP2 TRIP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2N TRIP2 TRIP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3P TRIP_N TRIP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT3N TRIP_N TRIP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD = not (PD or TRIP_N)
XHPA HA PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHPB HOLD TRIP_N HA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHNA HOLD PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHNB HOLD TRIP_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHIP HOLD_N HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHIN HOLD_N HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed charge for VBC: FIXED, held at VDD except from release until the holds close (RESTART),
* when it shares with VBC, so that VBC is back within about 0.1 us rather than 1-4 us on XP2's current; XD and
* XP2 trim what is left
XFC VSS FIXED VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XFP FIXED RESTART VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN FIXED RESTART VBC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RESTART = not (BIAS_OFF or HOLD)
XSPA SA BIAS_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSPB RESTART HOLD SA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNA RESTART BIAS_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNB RESTART HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUMMY_ON = not (HOLD or BIAS_ON): the dummy diode sinks IREF while the bias is off and the holds
* are open
XDPA DA HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPB DUMMY_ON BIAS_ON DA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNA DUMMY_ON HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB DUMMY_ON BIAS_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
