// Inverter chains and a parity tree of the library's row cells, placed and routed on unitvs rows

module valley_block (a, y, parity);
  input [7:0] a;
  output [7:0] y;
  output parity;

  wire [7:0] n1;
  wire [7:0] n2;
  wire [7:0] n3;
  wire [7:0] n4;
  wire [7:0] n5;
  wire [7:0] n6;
  wire [7:0] n7;

  INV_1 chain0_stage1 (.A(a[0]), .Y(n1[0]));
  INV_1 chain0_stage2 (.A(n1[0]), .Y(n2[0]));
  INV_1 chain0_stage3 (.A(n2[0]), .Y(n3[0]));
  INV_1 chain0_stage4 (.A(n3[0]), .Y(n4[0]));
  INV_1 chain0_stage5 (.A(n4[0]), .Y(n5[0]));
  INV_1 chain0_stage6 (.A(n5[0]), .Y(n6[0]));
  INV_1 chain0_stage7 (.A(n6[0]), .Y(n7[0]));
  INV_1 chain0_stage8 (.A(n7[0]), .Y(y[0]));

  INV_1 chain1_stage1 (.A(a[1]), .Y(n1[1]));
  INV_1 chain1_stage2 (.A(n1[1]), .Y(n2[1]));
  INV_1 chain1_stage3 (.A(n2[1]), .Y(n3[1]));
  INV_1 chain1_stage4 (.A(n3[1]), .Y(n4[1]));
  INV_1 chain1_stage5 (.A(n4[1]), .Y(n5[1]));
  INV_1 chain1_stage6 (.A(n5[1]), .Y(n6[1]));
  INV_1 chain1_stage7 (.A(n6[1]), .Y(n7[1]));
  INV_1 chain1_stage8 (.A(n7[1]), .Y(y[1]));

  INV_1 chain2_stage1 (.A(a[2]), .Y(n1[2]));
  INV_1 chain2_stage2 (.A(n1[2]), .Y(n2[2]));
  INV_1 chain2_stage3 (.A(n2[2]), .Y(n3[2]));
  INV_1 chain2_stage4 (.A(n3[2]), .Y(n4[2]));
  INV_1 chain2_stage5 (.A(n4[2]), .Y(n5[2]));
  INV_1 chain2_stage6 (.A(n5[2]), .Y(n6[2]));
  INV_1 chain2_stage7 (.A(n6[2]), .Y(n7[2]));
  INV_1 chain2_stage8 (.A(n7[2]), .Y(y[2]));

  INV_1 chain3_stage1 (.A(a[3]), .Y(n1[3]));
  INV_1 chain3_stage2 (.A(n1[3]), .Y(n2[3]));
  INV_1 chain3_stage3 (.A(n2[3]), .Y(n3[3]));
  INV_1 chain3_stage4 (.A(n3[3]), .Y(n4[3]));
  INV_1 chain3_stage5 (.A(n4[3]), .Y(n5[3]));
  INV_1 chain3_stage6 (.A(n5[3]), .Y(n6[3]));
  INV_1 chain3_stage7 (.A(n6[3]), .Y(n7[3]));
  INV_1 chain3_stage8 (.A(n7[3]), .Y(y[3]));

  INV_1 chain4_stage1 (.A(a[4]), .Y(n1[4]));
  INV_1 chain4_stage2 (.A(n1[4]), .Y(n2[4]));
  INV_1 chain4_stage3 (.A(n2[4]), .Y(n3[4]));
  INV_1 chain4_stage4 (.A(n3[4]), .Y(n4[4]));
  INV_1 chain4_stage5 (.A(n4[4]), .Y(n5[4]));
  INV_1 chain4_stage6 (.A(n5[4]), .Y(n6[4]));
  INV_1 chain4_stage7 (.A(n6[4]), .Y(n7[4]));
  INV_1 chain4_stage8 (.A(n7[4]), .Y(y[4]));

  INV_1 chain5_stage1 (.A(a[5]), .Y(n1[5]));
  INV_1 chain5_stage2 (.A(n1[5]), .Y(n2[5]));
  INV_1 chain5_stage3 (.A(n2[5]), .Y(n3[5]));
  INV_1 chain5_stage4 (.A(n3[5]), .Y(n4[5]));
  INV_1 chain5_stage5 (.A(n4[5]), .Y(n5[5]));
  INV_1 chain5_stage6 (.A(n5[5]), .Y(n6[5]));
  INV_1 chain5_stage7 (.A(n6[5]), .Y(n7[5]));
  INV_1 chain5_stage8 (.A(n7[5]), .Y(y[5]));

  INV_1 chain6_stage1 (.A(a[6]), .Y(n1[6]));
  INV_1 chain6_stage2 (.A(n1[6]), .Y(n2[6]));
  INV_1 chain6_stage3 (.A(n2[6]), .Y(n3[6]));
  INV_1 chain6_stage4 (.A(n3[6]), .Y(n4[6]));
  INV_1 chain6_stage5 (.A(n4[6]), .Y(n5[6]));
  INV_1 chain6_stage6 (.A(n5[6]), .Y(n6[6]));
  INV_1 chain6_stage7 (.A(n6[6]), .Y(n7[6]));
  INV_1 chain6_stage8 (.A(n7[6]), .Y(y[6]));

  INV_1 chain7_stage1 (.A(a[7]), .Y(n1[7]));
  INV_1 chain7_stage2 (.A(n1[7]), .Y(n2[7]));
  INV_1 chain7_stage3 (.A(n2[7]), .Y(n3[7]));
  INV_1 chain7_stage4 (.A(n3[7]), .Y(n4[7]));
  INV_1 chain7_stage5 (.A(n4[7]), .Y(n5[7]));
  INV_1 chain7_stage6 (.A(n5[7]), .Y(n6[7]));
  INV_1 chain7_stage7 (.A(n6[7]), .Y(n7[7]));
  INV_1 chain7_stage8 (.A(n7[7]), .Y(y[7]));

  wire [3:0] p1;
  wire [1:0] p2;

  XOR2_1 parity1_0 (.A(y[0]), .B(y[1]), .X(p1[0]));
  XOR2_1 parity1_1 (.A(y[2]), .B(y[3]), .X(p1[1]));
  XOR2_1 parity1_2 (.A(y[4]), .B(y[5]), .X(p1[2]));
  XOR2_1 parity1_3 (.A(y[6]), .B(y[7]), .X(p1[3]));
  XOR2_1 parity2_0 (.A(p1[0]), .B(p1[1]), .X(p2[0]));
  XOR2_1 parity2_1 (.A(p1[2]), .B(p1[3]), .X(p2[1]));
  XOR2_1 parity3 (.A(p2[0]), .B(p2[1]), .X(parity));
endmodule
