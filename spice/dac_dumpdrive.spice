.subckt dac_dumpdrive SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18
+ DG0 DG1 DG2 DG3 DG4 DG5 DG6 DG7 DG8 DG9 DG10 DG11 DG12 DG13 DG14 DG15 DG16 DG17 DG18 VDG VSS
* inverters supplied from VDG, their pmos wells on VDG rather than VDD
* L 0.2 because at L 0.15 and W <= 0.84 um the kit's ff corner gives a negative Eta0
* pmos 2.52 um because its Vgs is only VDG (1.0-1.37 V); at 0.84 um a dump gate rose in 1.1 ns at tt
* and 5.3 ns at VDG = 1.0 V, and a pair's two switches stood off that long
XN0 DG0 SW0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 DG0 SW0 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN1 DG1 SW1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 DG1 SW1 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN2 DG2 SW2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 DG2 SW2 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN3 DG3 SW3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 DG3 SW3 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN4 DG4 SW4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 DG4 SW4 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN5 DG5 SW5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 DG5 SW5 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN6 DG6 SW6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 DG6 SW6 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN7 DG7 SW7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7 DG7 SW7 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN8 DG8 SW8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8 DG8 SW8 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN9 DG9 SW9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP9 DG9 SW9 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN10 DG10 SW10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP10 DG10 SW10 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN11 DG11 SW11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP11 DG11 SW11 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN12 DG12 SW12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP12 DG12 SW12 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN13 DG13 SW13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP13 DG13 SW13 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN14 DG14 SW14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP14 DG14 SW14 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN15 DG15 SW15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP15 DG15 SW15 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN16 DG16 SW16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP16 DG16 SW16 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN17 DG17 SW17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP17 DG17 SW17 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN18 DG18 SW18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP18 DG18 SW18 VDG VDG sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends
