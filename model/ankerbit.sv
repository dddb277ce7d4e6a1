// ankerbit timed real-number model
`timescale 1ns/1ps

module ankerbit (
  input  logic        CLK, CE, WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        PD,
  output logic [15:0] Q,
  output logic        READY
);

  function automatic real fitted(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v))
      $fatal(1, "ankerbit model: no +%s=VALUE (the block runs' figure is missing)", name);
    return v;
  endfunction

  // Parameters from the block runs at one corner (make model, results/model.csv), each given
  // as +name=value. A missing one stops the run, so no figure goes unmeasured.
  real vdd_v = fitted("vdd_v");                   // always-on supply
  real vddp_drop_mv = fitted("vddp_drop_mv");     // header drop under load
  real t_pclk_ns = fitted("t_pclk_ns");           // CLK pin to PCLK
  real t_cq_ns = fitted("t_cq_ns");               // PCLK to registered address
  real t_dec_ns = fitted("t_dec_ns");             // registered address to SEL
  real t_ckd_ns = fitted("t_ckd_ns");             // PCLK to RDEN: replica chain, CKd, RDEN driver
  real t_le_ns = fitted("t_le_ns");               // PCLK to LE
  real t_wl_ns = fitted("t_wl_ns");               // RDEN to RWL, 16 columns of load
  real t_write_ns = fitted("t_write_ns");         // WWL to cell flipped
  real c_rbl_ff = fitted("c_rbl_ff");             // RBL, extracted column with its devices
  real i_read_ua = fitted("i_read_ua");           // read stack, mean over the swing to the trip
  real v_trip_mv = fitted("v_trip_mv");           // sense inverter Vin = Vout
  real i_leak_row_na = fitted("i_leak_row_na");   // RBL leakage of one unselected row holding 0
  real t_sense_ns = fitted("t_sense_ns");         // RBL at the trip to SO
  real t_latch0_ns = fitted("t_latch0_ns");       // SO rising to QC falling, latch open (read of 0)
  real t_latch1_ns = fitted("t_latch1_ns");       // LE opening onto SO = 0 to QC rising (read of 1)
  real t_iso0_ns = fitted("t_iso0_ns");           // QC to Q falling, isolation and2_1
  real t_iso1_ns = fitted("t_iso1_ns");           // QC to Q rising
  real t_en_ns = fitted("t_en_ns");               // CLK fall to EN (sequencer flop)
  real i_array_na = fitted("i_array_na");         // power-down current parts, from VDD
  real i_header_na = fitted("i_header_na");
  real i_clamp_na = fitted("i_clamp_na");
  real i_seq_na = fitted("i_seq_na");
  real i_trickle_ua = fitted("i_trickle_ua");     // trickle finger, mean over the VDDP swing
  real c_vddp_pf = fitted("c_vddp_pf");           // periphery capacitance on VDDP
  real vddp_pd_mv = fitted("vddp_pd_mv");         // VDDP resting level in power-down

  real t_setup_ns = fitted("t_setup_ns");         // pins' window, make dffsh's record
  real t_hold_ns = fitted("t_hold_ns");

  // Observables for testbenches
  logic [15:0] mem [16];
  int  n_early  = 0;             // CE = 1 at a CLK rise while READY = 0, not carried out
  int  n_window = 0;             // input change inside the register window
  int  n_margin = 0;             // reads with negative margin or too slow a discharge
  int  n_supply = 0;             // CLAMP released before VDDP settled
  real ipd_na;
  real vddp_v;
  real wake_ns     = 0.0;
  real charge_ns   = 0.0;        // trickle charge of VDDP from its power-down level
  real access_ns   = 0.0;        // last read: CLK rise to the last Q change
  real margin_mv   = 0.0;        // last read-1: RBL at the LE fall minus the trip

  function automatic real max2(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // Sum the power-down current
  initial begin
    ipd_na = i_array_na + i_header_na + i_clamp_na + i_seq_na;
    vddp_v = vddp_pd_mv * 1e-3;
  end

  // sequencer on the kit's cell models

  logic [15:0] qc = '0;
  wire  [15:0] q_iso;
  wire         pclk, sleep_t, sleep_m, clamp, ready_seq;

  ankerbit_seq u_seq (
    .CLK(CLK), .PD(PD), .QC(qc), .PCLK(pclk), .SLEEP_T(sleep_t), .SLEEP_M(sleep_m),
    .CLAMP(clamp), .READY(ready_seq), .Q(q_iso)
  );

  // The kit cells carry no delay here, so EN's flop delay and the isolation AND are added at
  // the pins, the AND's own delay for each direction. A Q change that EN causes (the clear
  // after a PD rise) takes both.
  real t_ready_change = -1.0e9;
  always @(ready_seq) begin
    t_ready_change = $realtime;
    READY <= #(t_en_ns) ready_seq;
  end
  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : iso
    always @(q_iso[bit_index])
      Q[bit_index] <= #((t_ready_change == $realtime ? t_en_ns : 0.0)
                        + (q_iso[bit_index] === 1'b1 ? t_iso1_ns : t_iso0_ns)) q_iso[bit_index];
  end

  // Take the pins' first values: the cells settle in time step 0, before the blocks above wait
  initial begin
    #(0.001);
    Q = q_iso;
    READY = ready_seq;
  end

  // header and VDDP

  real t_header_on = 0.0;
  bit  vddp_settled = 1'b0;

  // Charge VDDP through the trickle finger: t = C * dV / I
  always @(negedge sleep_t) begin
    real t_charge;
    t_header_on = $realtime;
    t_charge = c_vddp_pf * 1e3 * (vdd_v - vddp_drop_mv * 1e-3 - vddp_pd_mv * 1e-3) / i_trickle_ua;
    charge_ns = t_charge;
    fork
      begin
        #(t_charge);
        if (!sleep_t) begin
          vddp_v = vdd_v - vddp_drop_mv * 1e-3;
          vddp_settled = 1'b1;
        end
      end
    join_none
  end

  // Main fingers close the remaining gap at once
  always @(negedge sleep_m) begin
    vddp_v = vdd_v - vddp_drop_mv * 1e-3;
    vddp_settled = 1'b1;
  end

  always @(posedge sleep_t) begin
    vddp_v = vddp_pd_mv * 1e-3;
    vddp_settled = 1'b0;
  end

  // Check the clamp release against the supply
  always @(negedge clamp)
    if (!vddp_settled) begin
      n_supply++;
      $display("ankerbit model: CLAMP released at %0.1f ns before VDDP settled", $realtime);
    end

  // Measure the wake
  real t_pd_fall = 0.0;
  always @(negedge PD) t_pd_fall = $realtime;
  always @(posedge READY) if (t_pd_fall > 0.0) wake_ns = $realtime - t_pd_fall;

  // accesses before READY

  always @(posedge CLK)
    if (CE === 1'b1 && ready_seq !== 1'b1) n_early++;

  // input registers and their window

  logic        ce_now = 1'b0, we_now = 1'b0;
  logic [3:0]  a_now  = '0;
  logic        ce_old = 1'b0, we_old = 1'b0;
  logic [3:0]  a_old  = '0;
  real         t_change = -1.0e9;
  real         t_edge   = -1.0e9;
  bit          window_hit = 1'b0;
  logic        ce_alt, we_alt;
  logic [3:0]  a_alt;
  int          access_id = 0;

  // Track the inputs; a change within the hold time of a PCLK rise corrupts that access
  always @(CE or WE or A or D) begin
    ce_old = ce_now; we_old = we_now; a_old = a_now;
    ce_now = CE;     we_now = WE;     a_now = A;
    t_change = $realtime;
    if (pclk === 1'b1 && !window_hit && $realtime - t_edge < t_hold_ns) begin
      window_hit = 1'b1;
      n_window++;
      ce_alt = CE; we_alt = WE; a_alt = A;
    end
  end

  // Reset registers and the output latch while CLAMP is high
  always @(posedge clamp) qc = '0;

  always @(posedge pclk) begin
    logic ce_q, we_q;
    logic [3:0] a_q;
    logic [15:0] d_q;
    t_edge = $realtime;
    ce_q = CE; we_q = WE; a_q = A; d_q = D;
    window_hit = 1'b0;
    ce_alt = ce_q; we_alt = we_q; a_alt = a_q;
    // Take a change in the same step or within the setup time as a race between old and new
    if (t_edge - t_change < t_setup_ns || t_change == t_edge) begin
      window_hit = 1'b1;
      n_window++;
      ce_alt = ce_old; we_alt = we_old; a_alt = a_old;
    end
    access_id++;
    fork
      run_access(access_id, ce_q, we_q, a_q, d_q, t_edge);
    join_none
  end

  // one access from the CLK rise

  // Select path and self-timed path meet at the wordline driver, RWL = SEL & RDEN:
  // the wordline starts at the later of the two, and CKd is sized to be the later one.
  function automatic real t_wordline();
    return max2(t_pclk_ns + t_cq_ns + t_dec_ns, t_pclk_ns + t_ckd_ns) + t_wl_ns;
  endfunction

  // RBL discharge from VDDP to the trip: t = C * dV / I
  function automatic real t_discharge();
    return c_rbl_ff * (vdd_v - vddp_drop_mv * 1e-3 - v_trip_mv * 1e-3) / i_read_ua;
  endfunction

  task automatic run_access(input int id, input logic ce_q, input logic we_q,
                            input logic [3:0] a_q, input logic [15:0] d_q, input real t0);
    bit   bad, maybe_write, maybe_read;
    real  t_one, t_zero;
    logic [15:0] word, rising, falling;

    // Let the hold window pass before the decision
    #(t_hold_ns);
    bad = window_hit && access_id == id;
    maybe_write = (ce_q && we_q) || (bad && ce_alt && we_alt);
    maybe_read  = (ce_q && !we_q) || (bad && ce_alt && !we_alt);

    // Write: the cell flips t_write after WWL rises
    if (maybe_write) begin
      #(max2(0.0, t_wordline() + t_write_ns - t_hold_ns));
      if (bad) begin
        mem[a_q] = 'x;
        mem[a_alt] = 'x;
      end else
        mem[a_q] = d_q;
    end

    // Read: ones pass when LE opens (SO stays low), zeros once RBL crosses the trip
    if (maybe_read) begin
      word   = bad ? 'x : mem[a_q];
      t_one  = t_pclk_ns + t_le_ns + t_latch1_ns;
      t_zero = t_wordline() + t_discharge() + t_sense_ns + t_latch0_ns;
      rising  = word & ~qc;
      falling = ~word & qc;
      fork
        begin
          #(max2(0.0, t_one - t_hold_ns));
          if (!clamp) qc = bad ? 'x : (qc | word);
        end
        begin
          #(max2(0.0, t_zero - t_hold_ns));
          if (!clamp) begin
            if (CLK !== 1'b1) begin
              n_margin++;
              qc = 'x;
              $display("ankerbit model: read of word %0d at %0.1f ns: RBL reached the trip after the latch closed",
                       a_q, t0);
            end else
              qc = bad ? 'x : (qc & word);
          end
        end
      join_none
      if (!bad && (rising | falling) !== '0)
        access_ns = max2(rising !== '0 ? t_one + t_iso1_ns : 0.0, falling !== '0 ? t_zero + t_iso0_ns : 0.0);
      check_read_one(a_q, t0);
    end
  endtask

  // Read-1 margin at the LE fall: RBL droops by the leakage of the unselected rows that hold 0
  task automatic check_read_one(input logic [3:0] a_q, input real t0);
    real droop_mv, worst_mv;
    int  zeros;
    @(negedge CLK);
    worst_mv = 1.0e9;
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      zeros = 0;
      for (int row = 0; row < 16; row++)
        if (row != a_q && mem[row][bit_index] === 1'b0) zeros++;
      droop_mv = zeros * i_leak_row_na * ($realtime - t0) / c_rbl_ff;
      if (mem[a_q][bit_index] === 1'b1)
        worst_mv = (worst_mv < vdd_v * 1e3 - vddp_drop_mv - v_trip_mv - droop_mv) ? worst_mv
                   : vdd_v * 1e3 - vddp_drop_mv - v_trip_mv - droop_mv;
    end
    if (worst_mv < 1.0e9) begin
      margin_mv = worst_mv;
      if (worst_mv < 0.0) begin
        n_margin++;
        if (!clamp) qc = 'x;
        $display("ankerbit model: read of word %0d at %0.1f ns: read-1 margin %0.1f mV", a_q, t0,
                 worst_mv);
      end
    end
  endtask

endmodule
