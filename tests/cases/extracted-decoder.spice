* an extracted-style decoder for tests/units.test: flat, inner nodes as INSTANCE_NODE, no '#'
.subckt dac_decoder d1 d0 le sw15 sw_n15 sw16 sw_n16 VDD VSS
X0 clknet_0_le xclkbuf_0_le_a_110_47 VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 xclkbuf_0_le_a_110_47 le VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 clknet_0_le xclkbuf_0_le_a_110_47 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 xclkbuf_0_le_a_110_47 le VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X4 n0 d1 VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X5 n0 d1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X6 x54_a_27_47 clknet_0_le VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X7 x54_a_193_47 x54_a_27_47 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X8 x54_a_299_47 n0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X9 x54_a_465_47 x54_a_299_47 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X10 x54_a_560_47 x54_a_193_47 x54_a_465_47 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X11 x54_a_716_21 x54_a_560_47 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X12 x54_a_1124_47 x54_a_716_21 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X13 sw16 x54_a_716_21 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X14 sw_n16 x54_a_1124_47 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X15 x55_a_27_47 clknet_0_le VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X16 x55_a_193_47 x55_a_27_47 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X17 x55_a_299_47 d0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X18 x55_a_465_47 x55_a_299_47 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X19 x55_a_560_47 x55_a_193_47 x55_a_465_47 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X20 x55_a_716_21 x55_a_560_47 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X21 x55_a_1124_47 x55_a_716_21 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X22 sw15 x55_a_716_21 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X23 sw_n15 x55_a_1124_47 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C24 clknet_0_le VSS 1.2e-15
.ends dac_decoder
