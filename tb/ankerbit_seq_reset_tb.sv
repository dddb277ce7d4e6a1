// Sequencer reset test
`timescale 1ns/1ps

module ankerbit_seq_reset_tb;

  localparam real PERIOD = 100.0;

  logic        clk = 1'b0;
  logic        pd  = 1'b1;
  logic [15:0] qc  = 'x;
  wire         pclk, sleep_t, sleep_m, clamp, ready;
  wire  [15:0] q;

  int unknowns = 0;
  int checks   = 0;

  ankerbit_seq dut (
    .CLK(clk), .PD(pd), .QC(qc), .PCLK(pclk), .SLEEP_T(sleep_t), .SLEEP_M(sleep_m),
    .CLAMP(clamp), .READY(ready), .Q(q)
  );

  // 10 MHz clock running from power-up, first rise at 50 ns
  always #(PERIOD / 2) clk = ~clk;

  // Count every output bit that is x or z
  task automatic check_outputs(input string when);
    logic [20:0] outs;
    int n;
    outs = {pclk, sleep_t, sleep_m, clamp, ready, q};
    n = 0;
    for (int i = 0; i < $bits(outs); i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) n++;
    checks++;
    if (n != 0) begin
      unknowns += n;
      $display("reset: %0d unknown outputs %s (t = %0.1f ns): PCLK=%b SLEEP_T=%b SLEEP_M=%b CLAMP=%b READY=%b Q=%h",
               n, when, $realtime, pclk, sleep_t, sleep_m, clamp, ready, q);
    end
  endtask

  initial begin
    // Power up with PD high and the periphery's latches unknown (QC = x)
    $display("reset: power-up with PD = 1, CLK running, QC unknown");
    repeat (2) @(negedge clk);
    #1;
    check_outputs("after power-up");
    if (!(sleep_t === 1'b1 && sleep_m === 1'b1 && clamp === 1'b1 && ready === 1'b0 && q === 16'h0))
      $display("reset: power-down state not reached: SLEEP_T=%b SLEEP_M=%b CLAMP=%b READY=%b Q=%h",
               sleep_t, sleep_m, clamp, ready, q);

    // Stay in power-down for a while with CLK running
    repeat (4) begin
      @(posedge clk); #1 check_outputs("in power-down, CLK high");
      @(negedge clk); #1 check_outputs("in power-down, CLK low");
    end

    // Wake; the latches are reset while CLAMP is high, so QC is known from here on
    $display("reset: wake, PD falls");
    @(posedge clk); #10 pd = 1'b0;
    qc = 16'h0000;
    repeat (5) begin
      @(posedge clk); #1 check_outputs("during wake, CLK high");
      @(negedge clk); #1 check_outputs("during wake, CLK low");
    end
    if (ready !== 1'b1) begin
      $display("reset: READY did not rise within five cycles of the wake");
      unknowns++;
    end

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
