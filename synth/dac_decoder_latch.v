// Pattern for `extract` in synth/dac_decoder.ys: a positive transparent latch whose
// output is also inverted. Each match becomes one kit cell sky130_fd_sc_hd__dlxbp_1
// (Q = latched value, Q_N = its complement), so sw/sw_n and rng/rng_n come from one
// storage node instead of a latch plus a separate inverter cell.
module sky130_fd_sc_hd__dlxbp_1 (input D, input GATE, output Q, output Q_N);
  \$_DLATCH_P_ latch (.E(GATE), .D(D), .Q(Q));
  \$_NOT_      inv   (.A(Q), .Y(Q_N));
endmodule
