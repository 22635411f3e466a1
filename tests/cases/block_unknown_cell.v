// Block netlist that names a cell with no LEF

module unknown_cell (a, y);
  input a;
  output y;

  wire n1;

  INV_1 first (.A(a), .Y(n1));
  NAND2_9 second (.A(n1), .B(a), .Y(y));

endmodule
