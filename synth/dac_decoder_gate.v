// sw's AND gets pd inverted; the inverter here undoes it once opt_expr folds the pair, so that pd
// itself drives A_N
module \$_AND_ (input A, input B, output Y);
  wire restored;
  \$_NOT_ restore (.A(A), .Y(restored));
  sky130_fd_sc_hd__and2b_1 _TECHMAP_REPLACE_ (.A_N(restored), .B(B), .X(Y));
endmodule

module \$_OR_ (input A, input B, output Y);
  sky130_fd_sc_hd__or2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule
