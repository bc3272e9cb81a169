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

  // thermometer, sw_d[k-1] = 1 when msb >= k (k = 1..15), then the binary bits
  always_comb begin
    for (int k = 1; k <= 15; k++) begin
      sw_d[k-1] = (msb >= 4'(k));
    end
    sw_d[18:15] = lsb;
  end

  // transparent while le = 1, so every DC point of the whole DAC has one solution; a pulse of le
  // moves all switch lines together
  always_latch begin
    if (le) begin
      sw  <= sw_d;
      rng <= range_i;
    end
  end

  // each latch and its complement become one sky130_fd_sc_hd__dlxbp_1 (Q, Q_N), so that a pair's
  // skew stays inside one cell
  // the crossing is not make-before-break: in the kit netlist (tt, 1.8 V, 20 fF a line) a falling sw
  // crosses its sw_n at 0.50 V with both below 0.9 V for about 0.11 ns, a rising one at 0.76 V for
  // about 0.04 ns; at the largest segment current (2 uA) 0.2 ns with both off takes about 0.4 fC
  // from the cascode node, against 250 fC for one LSB over the 2 us settling time
  assign sw_n  = ~sw;
  assign rng_n = ~rng;

endmodule
