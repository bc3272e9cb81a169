`timescale 1ns / 1ps

module dac_decoder_tb;

  logic [7:0]  d;
  logic        range_i;
  logic        le;
  logic        pd;
  logic [18:0] sw, sw_n;
  logic        rng, rng_n;

  dac_decoder dut (
    .d(d), .range_i(range_i), .le(le), .pd(pd),
    .sw(sw), .sw_n(sw_n), .rng(rng), .rng_n(rng_n)
  );

  // reference {rng_n, rng, sw_n, sw}: the thermometer as 2^msb - 1 and the binary bits by
  // division, not by the RTL's comparisons
  function automatic logic [39:0] expect_of(input int code, input int rg);
    int unsigned therm;
    int unsigned bin;
    logic [18:0] s;
    therm = (32'd1 << (code / 16)) - 1;  // msb ones from the bottom
    bin   = code % 16;
    s     = {bin[3:0], therm[14:0]};
    return {~rg[0], rg[0], ~s, s};
  endfunction

  // powered down: every group on dump, the range as latched
  function automatic logic [39:0] dumped_of(input int rg);
    return {~rg[0], rg[0], {19{1'b1}}, 19'b0};
  endfunction

  int vectors = 0;
  int fails   = 0;

  // an X or Z disagrees too
  task automatic check(input logic [39:0] want, input string what);
    logic [39:0] got;
    got = {rng_n, rng, sw_n, sw};
    vectors++;
    if (got !== want) begin
      fails++;
      if (fails <= 10)
        $display("disagree (%s) at d %02h range %b le %b pd %b: got %010h, want %010h",
                 what, d, range_i, le, pd, got, want);
    end
  endtask

  // a code and range through the latches, then held
  task automatic latch(input int code, input int rg);
    le = 1'b1;
    d = code[7:0];
    range_i = rg[0];
    #20;
    le = 1'b0;
    #5;
  endtask

  initial begin
    // power-up: le high from time zero, every output known one vector later
    le = 1'b1;
    pd = 1'b0;
    d = 8'h5a;
    range_i = 1'b1;
    #20;
    check(expect_of(8'h5a, 1), "power-up");

    // transparent: every input
    for (int rg = 0; rg < 2; rg++) begin
      for (int c = 0; c < 256; c++) begin
        d = c[7:0];
        range_i = rg[0];
        #20;
        check(expect_of(c, rg), "le high");
      end
    end

    // hold: every latched input against every later input, then reopen
    for (int hr = 0; hr < 2; hr++) begin
      for (int hc = 0; hc < 256; hc++) begin
        latch(hc, hr);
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

    // power-down: every group dumped and the latched input frozen while le pulses, and while le is
    // held high; the latched code back as soon as pd falls, then followed again
    for (int hr = 0; hr < 2; hr++) begin
      for (int hc = 0; hc < 256; hc++) begin
        latch(hc, hr);
        pd = 1'b1;
        #5;
        check(dumped_of(hr), "pd risen, le low");
        for (int k = 1; k < 4; k++) begin
          d = hc[7:0] ^ 8'(37 * k);
          range_i = hr[0] ^ k[0];
          #5;
          le = 1'b1;
          #10;
          check(dumped_of(hr), "pd high, le pulse");
          le = 1'b0;
          #10;
          check(dumped_of(hr), "pd high, le pulse");
        end
        le = 1'b1;
        for (int k = 1; k < 4; k++) begin
          d = ~hc[7:0] ^ 8'(k);
          range_i = ~hr[0] ^ k[0];
          #20;
          check(dumped_of(hr), "pd high, le held");
        end
        d = ~hc[7:0];
        range_i = ~hr[0];
        #20;
        check(dumped_of(hr), "pd high, le held");
        le = 1'b0;
        #5;
        pd = 1'b0;
        #20;
        check(expect_of(hc, hr), "pd fallen, le low");
        le = 1'b1;
        #20;
        check(expect_of(255 - hc, 1 - hr), "pd fallen, le pulse");
        le = 1'b0;
        #5;

        // pd falling while le is high opens the latches at once
        pd = 1'b1;
        #5;
        le = 1'b1;
        d = hc[7:0] ^ 8'h0f;
        #20;
        check(dumped_of(1 - hr), "pd high, le held");
        pd = 1'b0;
        #20;
        check(expect_of(hc ^ 8'h0f, 1 - hr), "pd fallen, le high");
        le = 1'b0;
        #5;
      end
    end

    // pd rising while le is high keeps the input present at its rise
    for (int hr = 0; hr < 2; hr++) begin
      for (int hc = 0; hc < 256; hc++) begin
        le = 1'b1;
        d = ~hc[7:0];
        range_i = ~hr[0];
        #20;
        d = hc[7:0];
        range_i = hr[0];
        #20;
        pd = 1'b1;
        #5;
        for (int k = 1; k < 4; k++) begin
          d = hc[7:0] ^ 8'(91 * k);
          range_i = hr[0] ^ k[0];
          #20;
          check(dumped_of(hr), "pd risen, le high");
        end
        le = 1'b0;
        #5;
        d = ~hc[7:0];
        range_i = ~hr[0];
        pd = 1'b0;
        #20;
        check(expect_of(hc, hr), "pd fallen, le low");
        le = 1'b1;
        #20;
        check(expect_of(255 - hc, 1 - hr), "pd fallen, le pulse");
        le = 1'b0;
        #5;
      end
    end

    $display("dac_decoder_tb: %0d disagreeing vectors of %0d", fails, vectors);
    $finish;
  end

endmodule
