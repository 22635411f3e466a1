// Combinational 4-bit ripple adder of the library's row cells, placed and routed on unitvs rows

module valley_block (A, B, CIN, SUM, COUT, V, COUT_N);
  input [3:0] A;
  input [3:0] B;
  input CIN;
  output [3:0] SUM;
  output COUT;
  output V;
  output COUT_N;

  wire C1;
  wire C2;
  wire C3;

  FA_1 bit0 (.A(A[0]), .B(B[0]), .CIN(CIN), .SUM(SUM[0]), .COUT(C1));
  FA_1 bit1 (.A(A[1]), .B(B[1]), .CIN(C1), .SUM(SUM[1]), .COUT(C2));
  FA_1 bit2 (.A(A[2]), .B(B[2]), .CIN(C2), .SUM(SUM[2]), .COUT(C3));
  FA_1 bit3 (.A(A[3]), .B(B[3]), .CIN(C3), .SUM(SUM[3]), .COUT(COUT));

  // overflow from C3 and C4 (COUT)
  XOR2_1 overflow (.A(C3), .B(COUT), .X(V));

  // active-low carry out
  INV_1 carry_invert (.A(COUT), .Y(COUT_N));
endmodule
