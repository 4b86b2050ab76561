// One isobufsrc_4 wired to the top ports, for the OpenSTA leakage check.
module top (A, SLEEP, X);
  input A, SLEEP;
  output X;
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u0 (.A(A), .SLEEP(SLEEP), .X(X));
endmodule
