module dac_decoder (
  input  logic [7:0]  d,
  input  logic        range_i,
  input  logic        le,
  input  logic        pd,
  output logic [18:0] sw,
  output logic [18:0] sw_n,
  output logic        rng,
  output logic        rng_n
);

  logic [3:0]  msb;   // upper nibble: unary segments
  logic [3:0]  lsb;   // lower nibble: binary groups
  logic [18:0] sw_d;  // decoded, before the latch
  logic [18:0] held;  // latched, before the power-down gate

  assign msb = d[7:4];
  assign lsb = d[3:0];

  // thermometer, sw_d[k-1] = 1 when msb >= k (k = 1..15), then the binary bits
  always_comb begin
    for (int k = 1; k <= 15; k++) begin
      sw_d[k-1] = (msb >= 4'(k));
    end
    sw_d[18:15] = lsb;
  end

  // transparent while le = 1, so every DC point of the whole DAC has one solution; a pulse of le
  // moves all switch lines together. pd = 1 keeps them shut whatever le does, so a code or range
  // written while powered down is ignored and the last one latched is kept
  always_latch begin
    if (le && !pd) begin
      held <= sw_d;
      rng  <= range_i;
    end
  end

  // each latch becomes one sky130_fd_sc_hd__dlxbp_1 (Q, Q_N); sw is gated from Q and sw_n from Q_N
  // by a matched pair of cells (synth/dac_decoder.tcl)
  // pd = 1 sends every group to dump, so that each out switch has OUT on its source and its gate at
  // VSS; the code stays in the latches and is shown again as soon as pd falls, with no le pulse
  // the crossing is make-before-break only for a rising sw: in the kit netlist (tt, 1.8 V, 20 fF a
  // line) a rising sw crosses its sw_n at 1.11 V with both above 0.9 V for about 0.06 ns, a falling
  // one at 0.64 V with both below 0.9 V for about 0.06 ns; at the largest segment current (2 uA)
  // that takes about 0.12 fC from the cascode node, against 250 fC for one LSB over the 2 us
  // settling time
  assign sw    = ~{19{pd}} & held;
  assign sw_n  = {19{pd}} | ~held;
  assign rng_n = ~rng;

endmodule
