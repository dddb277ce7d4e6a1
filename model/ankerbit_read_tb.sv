// ankerbit model read bench
`timescale 1ns/1ps

module ankerbit_read_tb;

  logic        CLK = 1'b0;
  logic        CE  = 1'b0;
  logic        WE  = 1'b0;
  logic [3:0]  A   = '0;
  logic [15:0] D   = '0;
  logic        PD  = 1'b1;
  wire  [15:0] Q;
  wire         READY;

  ankerbit dut (.CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .PD(PD), .Q(Q), .READY(READY));

  // 10 MHz: CLK rises at 50 + 100k ns
  always #50 CLK = ~CLK;

  real t_rise = 0.0;
  real t_q    = 0.0;
  int  errors = 0;
  always @(posedge CLK) t_rise = $realtime;
  always @(Q) t_q = $realtime;

  task automatic access(input logic ce, input logic we, input logic [3:0] a,
                        input logic [15:0] d);
    @(negedge CLK);
    CE = ce; WE = we; A = a; D = d;
    @(posedge CLK);
  endtask

  // Read one word and return CLK rise to the last Q change
  task automatic read(input logic [3:0] a, input logic [15:0] expect_q, output real access);
    real t0;
    access(1'b1, 1'b0, a, '0);
    t0 = t_rise;
    @(negedge CLK);
    #5;
    if (Q !== expect_q) begin
      errors++;
      $display("model: read of word %0d gave %h, expected %h", a, Q, expect_q);
    end
    access = t_q - t0;
  endtask

  initial begin
    real read1_ns, read0_ns;

    // Wake at the worst phase: PD falls 1 ns after a CLK rise
    repeat (3) @(posedge CLK);
    #1 PD = 1'b0;
    $display("model: PD released at %0.1f ns", $realtime);
    wait (READY === 1'b1);
    $display("model: READY at %0.1f ns", $realtime);

    // Write rows 0..14 to ones and row 15 to zeros
    for (int row = 0; row < 15; row++) access(1'b1, 1'b1, 4'(row), 16'hffff);
    access(1'b1, 1'b1, 4'd15, 16'h0000);
    access(1'b0, 1'b0, 4'd0, '0);

    // Read row 0 (Q rises), then row 15 with every address bit changing (Q falls)
    read(4'd0, 16'hffff, read1_ns);
    read(4'd15, 16'h0000, read0_ns);
    access(1'b0, 1'b0, 4'd0, '0);

    $display("model_read1_ns = %0.4f", read1_ns);
    $display("model_access_ns = %0.4f", read0_ns);
    $display("model_charge_ns = %0.4f", dut.charge_ns);
    $display("model_wake_ns = %0.4f", dut.wake_ns);
    $display("model_ipd_na = %0.4f", dut.ipd_na);
    $display("model_margin_mv = %0.2f", dut.margin_mv);
    $display("model_flags = %0d %0d %0d %0d", dut.n_early, dut.n_window, dut.n_margin,
             dut.n_supply);
    $display("model_errors = %0d", errors);
    $finish;
  end

endmodule
