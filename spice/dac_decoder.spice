* dac_decoder: segment decoder and update latch of moolat, on sky130_fd_sc_hd.
* GENERATED, do not edit. Made by `make decoder` from rtl/dac_decoder.sv:
*   TMPDIR=/tmp TERM=dumb yosys -q -c synth/dac_decoder.tcl
*   tclsh synth/gate2spice.tcl build/decoder/dac_decoder.v \
*     $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
*     spice/dac_decoder.spice
* Kit cells are not included here: the simulator or sign-off tool supplies them.
* 40 cells: 2 x a21o_1, 1 x and3_1, 20 x dlxbp_1, 2 x inv_1, 5 x nand2_1, 1 x nand3_1, 5 x nor2_1, 1 x nor3_1, 2 x o21a_1, 1 x or3_1

.subckt dac_decoder d7 d6 d5 d4 d3 d2 d1 d0 range_i le sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10
+ sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw_n0 sw_n1 sw_n2 sw_n3 sw_n4 sw_n5 sw_n6 sw_n7 sw_n8
+ sw_n9 sw_n10 sw_n11 sw_n12 sw_n13 sw_n14 sw_n15 sw_n16 sw_n17 sw_n18 rng rng_n VDD VSS
x20 d6 d7 VSS VSS VDD VDD n19 sky130_fd_sc_hd__nand2_1
x21 n19 VSS VSS VDD VDD n0 sky130_fd_sc_hd__inv_1
x22 d5 d4 VSS VSS VDD VDD n18 sky130_fd_sc_hd__nand2_1
x23 d6 d5 d7 VSS VSS VDD VDD n12 sky130_fd_sc_hd__and3_1
x24 n19 n18 VSS VSS VDD VDD n4 sky130_fd_sc_hd__nor2_1
x25 d6 d7 VSS VSS VDD VDD n16 sky130_fd_sc_hd__nor2_1
x26 n16 VSS VSS VDD VDD n8 sky130_fd_sc_hd__inv_1
x27 d5 d4 VSS VSS VDD VDD n15 sky130_fd_sc_hd__nor2_1
x28 n19 n15 VSS VSS VDD VDD n17 sky130_fd_sc_hd__nor2_1
x29 d5 d4 d7 VSS VSS VDD VDD n14 sky130_fd_sc_hd__nand3_1
x30 n19 n14 VSS VSS VDD VDD n1 sky130_fd_sc_hd__nand2_1
x31 d6 d5 d7 VSS VSS VDD VDD n2 sky130_fd_sc_hd__o21a_1
x32 d4 d7 n2 VSS VSS VDD VDD n3 sky130_fd_sc_hd__a21o_1
x33 d6 d5 d7 VSS VSS VDD VDD n6 sky130_fd_sc_hd__a21o_1
x34 d4 d7 n6 VSS VSS VDD VDD n5 sky130_fd_sc_hd__o21a_1
x35 d5 d4 d7 VSS VSS VDD VDD n13 sky130_fd_sc_hd__nor3_1
x36 n16 n13 VSS VSS VDD VDD n7 sky130_fd_sc_hd__nor2_1
x37 n18 n16 VSS VSS VDD VDD n9 sky130_fd_sc_hd__nand2_1
x38 d6 d5 d7 VSS VSS VDD VDD n10 sky130_fd_sc_hd__or3_1
x39 n16 n15 VSS VSS VDD VDD n11 sky130_fd_sc_hd__nand2_1
x40 n17 le VSS VSS VDD VDD sw12 sw_n12 sky130_fd_sc_hd__dlxbp_1
x41 n0 le VSS VSS VDD VDD sw11 sw_n11 sky130_fd_sc_hd__dlxbp_1
x42 range_i le VSS VSS VDD VDD rng rng_n sky130_fd_sc_hd__dlxbp_1
x43 n9 le VSS VSS VDD VDD sw2 sw_n2 sky130_fd_sc_hd__dlxbp_1
x44 n10 le VSS VSS VDD VDD sw1 sw_n1 sky130_fd_sc_hd__dlxbp_1
x45 n11 le VSS VSS VDD VDD sw0 sw_n0 sky130_fd_sc_hd__dlxbp_1
x46 n3 le VSS VSS VDD VDD sw8 sw_n8 sky130_fd_sc_hd__dlxbp_1
x47 d7 le VSS VSS VDD VDD sw7 sw_n7 sky130_fd_sc_hd__dlxbp_1
x48 n5 le VSS VSS VDD VDD sw6 sw_n6 sky130_fd_sc_hd__dlxbp_1
x49 n6 le VSS VSS VDD VDD sw5 sw_n5 sky130_fd_sc_hd__dlxbp_1
x50 n2 le VSS VSS VDD VDD sw9 sw_n9 sky130_fd_sc_hd__dlxbp_1
x51 n7 le VSS VSS VDD VDD sw4 sw_n4 sky130_fd_sc_hd__dlxbp_1
x52 n8 le VSS VSS VDD VDD sw3 sw_n3 sky130_fd_sc_hd__dlxbp_1
x53 d2 le VSS VSS VDD VDD sw17 sw_n17 sky130_fd_sc_hd__dlxbp_1
x54 d1 le VSS VSS VDD VDD sw16 sw_n16 sky130_fd_sc_hd__dlxbp_1
x55 d0 le VSS VSS VDD VDD sw15 sw_n15 sky130_fd_sc_hd__dlxbp_1
x56 n4 le VSS VSS VDD VDD sw14 sw_n14 sky130_fd_sc_hd__dlxbp_1
x57 n12 le VSS VSS VDD VDD sw13 sw_n13 sky130_fd_sc_hd__dlxbp_1
x58 d3 le VSS VSS VDD VDD sw18 sw_n18 sky130_fd_sc_hd__dlxbp_1
x59 n1 le VSS VSS VDD VDD sw10 sw_n10 sky130_fd_sc_hd__dlxbp_1
.ends dac_decoder
