module sky130_fd_sc_hd__dlxbp_1 (input D, input GATE, output Q, output Q_N);
  \$_DLATCH_P_ latch (.E(GATE), .D(D), .Q(Q));
  \$_NOT_      inv   (.A(Q), .Y(Q_N));
endmodule
