* a routed decoder's gates for tests/units.test: a clock buffer on LE, an inverter, two latches
.subckt dac_decoder d1 d0 le sw15 sw_n15 sw16 sw_n16 VDD VSS
xclkbuf_0_le le VSS VSS VDD VDD clknet_0_le sky130_fd_sc_hd__clkbuf_8
x21 d1 VSS VSS VDD VDD n0 sky130_fd_sc_hd__inv_1
x54 n0 clknet_0_le VSS VSS VDD VDD sw16 sw_n16 sky130_fd_sc_hd__dlxbp_1
x55 d0 clknet_0_le VSS VSS VDD VDD sw15 sw_n15 sky130_fd_sc_hd__dlxbp_1
.ends dac_decoder
