// Test bench of the block's adder over every input vector
`timescale 1ns / 1ps

module valley_block_tb;
  // settling wait per vector, well past the cells' summed specify delays
  localparam real SETTLE = 10.0;
  localparam integer VECTORS = 512;
  localparam integer SHOWN = 10;

  reg [3:0] A;
  reg [3:0] B;
  reg CIN;
  wire [3:0] SUM;
  wire COUT;
  wire V;
  wire COUT_N;

  integer vector;
  integer passed;
  integer failed;
  reg [4:0] total;
  reg overflow;
  reg [8*40-1:0] wrong;
  realtime applied;
  realtime settled;
  realtime longest;
  integer slowest;

  valley_block dut (.A(A), .B(B), .CIN(CIN), .SUM(SUM), .COUT(COUT), .V(V), .COUT_N(COUT_N));

  // record the last output change
  always @(SUM or COUT or V or COUT_N)
    settled = $realtime;

  initial begin
    passed = 0;
    failed = 0;
    longest = 0.0;
    slowest = 0;
    for (vector = 0; vector < VECTORS; vector = vector + 1) begin
      // apply the vector and wait a fixed time
      {A, B, CIN} = vector[8:0];
      applied = $realtime;
      #(SETTLE);
      if (settled > applied && settled - applied > longest) begin
        longest = settled - applied;
        slowest = vector;
      end

      // expected outputs from the inputs
      total = A + B + CIN;
      overflow = (A[3] == B[3]) && (total[3] != A[3]);

      // name every output that differs, X and Z included
      wrong = "";
      if (SUM !== total[3:0])
        wrong = {wrong, " SUM"};
      if (COUT !== total[4])
        wrong = {wrong, " COUT"};
      if (V !== overflow)
        wrong = {wrong, " V"};
      if (COUT_N !== !total[4])
        wrong = {wrong, " COUT_N"};

      if (wrong == "") begin
        passed = passed + 1;
      end else begin
        failed = failed + 1;
        if (failed <= SHOWN)
          $display("mismatch:%0s at A=%0d B=%0d CIN=%b: SUM=%b COUT=%b V=%b COUT_N=%b, expected SUM=%b COUT=%b V=%b COUT_N=%b",
                   wrong, A, B, CIN, SUM, COUT, V, COUT_N, total[3:0], total[4], overflow, !total[4]);
      end
    end

    if (failed > SHOWN)
      $display("mismatch: %0d more not shown", failed - SHOWN);
    $display("block bench: longest settling %0.3f ns of the %0.1f ns wait, at A=%0d B=%0d CIN=%b from the vector before",
             longest, SETTLE, slowest[8:5], slowest[4:1], slowest[0]);
    $display("block bench: %0d passed, %0d failed", passed, failed);
    if (failed > 0 || passed != VECTORS)
      $fatal(1, "block bench: %0d of %0d vectors failed", failed, VECTORS);
    $finish;
  end
endmodule
