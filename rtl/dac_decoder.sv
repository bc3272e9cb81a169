// dac_decoder: segment decoder and update latch of moolat.
//
// The upper nibble d[7:4] is decoded to a 15-bit thermometer on sw[14:0] (one unary
// segment of 16 units a bit); the lower nibble d[3:0] drives the binary groups
// sw[18:15] (B0 = 1 unit ... B3 = 8 units); range_i selects the mirror ratio.
// Every output passes one transparent latch: open while le = 1, holding while le = 0.
// With le = 1 the block is combinational, so each DC point of the whole DAC has one
// solution; a pulse of le moves all switch lines together.
// sw_n and rng_n are the complements of the latched values. Synthesis maps each latch
// and its complement onto one sky130_fd_sc_hd__dlxbp_1 (Q and Q_N, see
// synth/dac_decoder.tcl): one storage node a bit, Q and Q_N each from an output stage of
// the same cell, so the pair's skew is inside one cell, not a latch plus an inverter
// placed and loaded apart. The crossing is not make-before-break: in the kit netlist at
// tt, 1.8 V, 20 fF a line, a falling sw crosses its sw_n at 0.50 V with both below 0.9 V
// for about 0.11 ns, a rising sw at 0.76 V for about 0.04 ns. At the largest segment
// current (16 units, 2 uA at high range) 0.2 ns both off takes about 0.4 fC from the
// cascode node, against 250 fC for one LSB over the 2 us settling time.
module dac_decoder (
  input  logic [7:0]  d,
  input  logic        range_i,
  input  logic        le,
  output logic [18:0] sw,
  output logic [18:0] sw_n,
  output logic        rng,
  output logic        rng_n
);

  logic [3:0]  msb;   // upper nibble: unary segments
  logic [3:0]  lsb;   // lower nibble: binary groups
  logic [18:0] sw_d;  // decoded, before the latch

  assign msb = d[7:4];
  assign lsb = d[3:0];

  // sw_d[k-1] = 1 when msb >= k, k = 1..15; then the binary bits.
  always_comb begin
    for (int k = 1; k <= 15; k++) begin
      sw_d[k-1] = (msb >= 4'(k));
    end
    sw_d[18:15] = lsb;
  end

  always_latch begin
    if (le) begin
      sw  <= sw_d;
      rng <= range_i;
    end
  end

  assign sw_n  = ~sw;
  assign rng_n = ~rng;

endmodule
