// dac_decoder_tb: the decoder against a reference written here, over every input.
//
// The reference builds the thermometer as 2^msb - 1 and the binary bits by division,
// not by the RTL's comparisons. Checked, with 20 ns a vector:
//   1. le = 1: all 256 codes x both ranges (512 vectors), outputs follow the inputs;
//   2. LE hold: for each of the 512 inputs latched at a falling le, the inputs run
//      through all 512 inputs with le = 0 (512 x 512 vectors): the outputs keep the
//      latched value; then the inputs go to the complement of the latched one and
//      le = 1 again: the outputs update (512 vectors).
// A vector disagrees when any of sw, sw_n, rng, rng_n differs from the reference or is
// X or Z. The bench prints the number of disagreeing vectors. The same bench runs on
// the RTL and on the gate netlist (kit models, unit delays).
`timescale 1ns / 1ps

module dac_decoder_tb;

  logic [7:0]  d;
  logic        range_i;
  logic        le;
  logic [18:0] sw, sw_n;
  logic        rng, rng_n;

  dac_decoder dut (
    .d(d), .range_i(range_i), .le(le),
    .sw(sw), .sw_n(sw_n), .rng(rng), .rng_n(rng_n)
  );

  // Reference: {rng_n, rng, sw_n, sw} for a code and a range.
  function automatic logic [39:0] expect_of(input int code, input int rg);
    int unsigned therm;
    int unsigned bin;
    logic [18:0] s;
    therm = (32'd1 << (code / 16)) - 1;  // msb ones from the bottom
    bin   = code % 16;
    s     = {bin[3:0], therm[14:0]};
    return {~rg[0], rg[0], ~s, s};
  endfunction

  int vectors = 0;
  int fails   = 0;

  task automatic check(input logic [39:0] want, input string what);
    logic [39:0] got;
    got = {rng_n, rng, sw_n, sw};
    vectors++;
    if (got !== want) begin
      fails++;
      if (fails <= 10)
        $display("disagree (%s) at d %02h range %b le %b: got %010h, want %010h",
                 what, d, range_i, le, got, want);
    end
  endtask

  initial begin
    le = 1'b1;
    d = 8'h00;
    range_i = 1'b0;
    #20;

    // 1. transparent: every input
    for (int rg = 0; rg < 2; rg++) begin
      for (int c = 0; c < 256; c++) begin
        d = c[7:0];
        range_i = rg[0];
        #20;
        check(expect_of(c, rg), "le high");
      end
    end

    // 2. hold: every latched input against every later input, then reopen
    for (int hr = 0; hr < 2; hr++) begin
      for (int hc = 0; hc < 256; hc++) begin
        le = 1'b1;
        d = hc[7:0];
        range_i = hr[0];
        #20;
        le = 1'b0;
        #5;
        for (int rg = 0; rg < 2; rg++) begin
          for (int c = 0; c < 256; c++) begin
            d = c[7:0];
            range_i = rg[0];
            #20;
            check(expect_of(hc, hr), "le low");
          end
        end
        d = ~hc[7:0];
        range_i = ~hr[0];
        #20;
        check(expect_of(hc, hr), "le low");
        le = 1'b1;
        #20;
        check(expect_of(255 - hc, 1 - hr), "le reopened");
      end
    end

    $display("dac_decoder_tb: %0d disagreeing vectors of %0d", fails, vectors);
    $finish;
  end

endmodule
