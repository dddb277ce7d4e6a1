// Sequencer testbench around the macro model
`timescale 1ns/1ps

module ankerbit_tb;

  localparam real PERIOD     = 100.0;
  localparam real WAKE_MAX   = 300.0;  // wake budget of the sequencer, PD fall to READY
  localparam real Q_HOLD     = 0.74;   // least Q hold after a CLK fall (seqpd, fast_hot)
  localparam real EDGE_SLACK = 10.0;   // READY moves within this time after a CLK fall

  logic        CLK = 1'b0;
  logic        CE  = 1'b0;
  logic        WE  = 1'b0;
  logic [3:0]  A   = '0;
  logic [15:0] D   = '0;
  logic        PD  = 1'b1;
  wire  [15:0] Q;
  wire         READY;

  ankerbit dut (.CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .PD(PD), .Q(Q), .READY(READY));

  int checks   = 0;
  int failures = 0;
  int early    = 0;        // accesses driven while READY = 0
  real wake_worst = 0.0;

  logic [15:0] stored [16];
  logic [15:0] q_last = '0;
  logic        q_valid = 1'b0;
  real         t_fall = 0.0;
  real         t_read = -1.0e9;
  real         t_ready_change = -1.0e9;

  // 10 MHz clock: rises at 50 + 100k ns, falls at 100k ns
  always #(PERIOD / 2) CLK = ~CLK;
  always @(negedge CLK) t_fall = $realtime;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("logic: FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  // Check READY's edges: only just after a CLK fall
  always @(READY) begin
    t_ready_change = $realtime;
    if ($realtime > 0.0)
      check(CLK === 1'b0 && $realtime - t_fall <= EDGE_SLACK,
            $sformatf("READY changed to %b %0.2f ns after the CLK fall, CLK = %b",
                      READY, $realtime - t_fall, CLK));
  end

  // Check Q: 0 while READY = 0, held between reads
  always @(Q) begin
    if ($realtime > 0.0) begin
      bit in_read, ready_moved;
      in_read = ($realtime - t_read) < PERIOD / 2;
      ready_moved = ($realtime - t_ready_change) < EDGE_SLACK;
      if (READY === 1'b0 && !ready_moved)
        check(Q === 16'h0, $sformatf("Q = %h while READY = 0", Q));
      else if (READY === 1'b1 && !in_read && !ready_moved)
        check(1'b0, $sformatf("Q moved to %h outside a read (held %h)", Q, q_last));
    end
  end

  // Score every CLK rise: what READY accepts is carried out
  always @(posedge CLK) begin
    bit accepted;
    accepted = (READY === 1'b1) && (CE === 1'b1);
    if (READY === 1'b0)
      check(Q === 16'h0, $sformatf("Q = %h at a CLK rise while READY = 0", Q));
    if (CE === 1'b1 && READY !== 1'b1) early++;
    if (accepted && WE === 1'b1) stored[A] = D;
    if (accepted && WE === 1'b0) begin
      t_read = $realtime;
      fork
        check_read(stored[A], A);
      join_none
    end
  end

  // Capture Q at the read's own CLK fall, and once more after the hold
  task automatic check_read(input logic [15:0] expect_q, input logic [3:0] addr);
    @(negedge CLK);
    check(Q === expect_q, $sformatf("read of word %0d: Q = %h at the CLK fall, expected %h",
                                    addr, Q, expect_q));
    #(Q_HOLD);
    check(Q === expect_q, $sformatf("read of word %0d: Q = %h %0.2f ns after the CLK fall, expected %h",
                                    addr, Q, Q_HOLD, expect_q));
    q_last = expect_q;
  endtask

  // Drive one cycle's inputs at the CLK fall before its rise
  task automatic access(input logic ce, input logic we, input logic [3:0] a, input logic [15:0] d);
    @(negedge CLK);
    CE = ce; WE = we; A = a; D = d;
    @(posedge CLK);
  endtask

  task automatic idle(input int n = 1);
    repeat (n) access(1'b0, 1'b0, 4'd0, 16'h0);
  endtask

  function automatic logic [15:0] pattern(input int a, input int round);
    return (16'h1234 ^ {a[3:0], a[3:0], a[3:0], a[3:0]}) + 16'(round * 16'h1111)
           ^ (16'h8001 << (round % 2));
  endfunction

  task automatic write_all(input int round);
    for (int a = 0; a < 16; a++) access(1'b1, 1'b1, 4'(a), pattern(a, round));
  endtask

  task automatic read_all();
    for (int a = 0; a < 16; a++) access(1'b1, 1'b0, 4'(a), 16'h0);
    idle();
  endtask

  // Power down from an idle cycle
  task automatic power_down();
    @(negedge CLK);
    CE = 1'b0; WE = 1'b0;
    #10 PD = 1'b1;
    repeat (3) @(posedge CLK);
  endtask

  // Release PD at an offset from a CLK edge; drive writes with new data until READY
  task automatic wake(input bit at_rise, input real offset, input int round);
    real t_pd;
    if (at_rise) @(posedge CLK); else @(negedge CLK);
    // go one period back, so a negative offset lands before the edge
    #(PERIOD + offset);
    t_pd = $realtime;
    PD = 1'b0;
    while (READY !== 1'b1) begin
      @(negedge CLK);
      if (READY === 1'b1) break;
      CE = 1'b1; WE = 1'b1; A = 4'(round);
      D = (stored[round % 16] === 'x) ? 16'h5a5a : ~stored[round % 16];
      @(posedge CLK);
      if ($realtime - t_pd > 2.0 * WAKE_MAX) break;
    end
    check(READY === 1'b1 && t_ready_change - t_pd <= WAKE_MAX,
          $sformatf("wake at %s %+0.1f ns: READY after %0.1f ns (budget %0.0f ns)",
                    at_rise ? "rise" : "fall", offset, t_ready_change - t_pd, WAKE_MAX));
    if (t_ready_change - t_pd > wake_worst) wake_worst = t_ready_change - t_pd;
  endtask

  // PD rises near the CLK rise of an accepted access
  task automatic pd_near_access(input logic we, input real offset, input logic [3:0] a,
                                input logic [15:0] d);
    @(negedge CLK);
    CE = 1'b1; WE = we; A = a; D = d;
    #(PERIOD / 2 + offset) PD = 1'b1;
    @(negedge CLK);
    CE = 1'b0; WE = 1'b0;
    repeat (3) @(posedge CLK);
  endtask

  real offsets [3] = '{-1.0, 0.0, 1.0};

  initial begin

    // Power-up with PD held high, accesses driven all along
    $display("logic: power-up with PD = 1");
    repeat (3) access(1'b1, 1'b1, 4'd3, 16'hdead);
    check(READY === 1'b0 && Q === 16'h0, "READY or Q not 0 in power-down");

    $display("logic: first wake, write and read every word");
    wake(1'b1, 20.0, 0);
    write_all(0);
    read_all();

    // Wake at every phase of CLK, accesses before READY not carried out
    foreach (offsets[i]) begin
      for (int edge_kind = 0; edge_kind < 2; edge_kind++) begin
        $display("logic: wake at CLK %s %+0.1f ns", edge_kind ? "rise" : "fall", offsets[i]);
        power_down();
        wake(edge_kind == 1, offsets[i], i * 2 + edge_kind);
        read_all();
      end
    end

    // PD near the CLK rise of an accepted write and read: the access completes
    foreach (offsets[i]) begin
      $display("logic: PD rises %+0.1f ns from the CLK rise of an accepted write", offsets[i]);
      pd_near_access(1'b1, offsets[i], 4'(5 + i), ~stored[5 + i]);
      wake(1'b0, 5.0, 1);
      read_all();
      $display("logic: PD rises %+0.1f ns from the CLK rise of an accepted read", offsets[i]);
      pd_near_access(1'b0, offsets[i], 4'(9 + i), 16'h0);
      wake(1'b1, 3.0, 1);
      read_all();
    end

    // DR-6: PD rises 5 ns into a write that flips every bit; the write is not cut
    $display("logic: PD rises 5 ns after the CLK rise of a write");
    pd_near_access(1'b1, 5.0, 4'd12, ~stored[12]);
    wake(1'b1, 1.0, 2);
    read_all();

    // DR-2: Q held through writes and idle cycles after a read of 0s and of 1s
    $display("logic: Q held through write and idle cycles");
    access(1'b1, 1'b1, 4'd1, 16'h0000);
    access(1'b1, 1'b0, 4'd1, 16'h0);
    access(1'b1, 1'b1, 4'd2, 16'hffff);
    idle(2);
    access(1'b1, 1'b1, 4'd3, 16'ha5a5);
    check(Q === 16'h0000, $sformatf("Q = %h after a read of 0000 and later writes", Q));
    access(1'b1, 1'b0, 4'd2, 16'h0);
    access(1'b1, 1'b1, 4'd2, 16'h0000);
    idle(2);
    check(Q === 16'hffff, $sformatf("Q = %h after a read of ffff and later writes", Q));
    read_all();

    // The model's own flags: only the early accesses that this bench drove
    check(dut.n_early == early, $sformatf("model counted %0d accesses before READY, bench drove %0d",
                                         dut.n_early, early));
    check(dut.n_window == 0, $sformatf("model counted %0d input changes inside the register window",
                                      dut.n_window));
    check(dut.n_margin == 0, $sformatf("model counted %0d reads with negative margin", dut.n_margin));

    $display("early_accesses = %0d", early);
    $display("wake_worst_ns = %0.2f", wake_worst);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
