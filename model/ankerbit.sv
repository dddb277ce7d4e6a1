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

  // Parameters fitted at the typical corner (tt, 0.7 V, 27 C), each overridable by +name=value.
  // make model writes the fitted set of every corner to results/model.csv.
  real vdd_v          = 0.7;     // always-on supply
  real vddp_drop_mv   = 50.0;    // header drop under load
  real t_pclk_ns      = 1.09;    // CLK pin to PCLK (and2_1 into 22 registers and control)
  real t_cq_ns        = 1.50;    // PCLK to registered address
  real t_dec_ns       = 1.71;    // registered address to SEL
  real t_ckd_ns       = 6.63;    // PCLK to RDEN: replica chain, CKd, LE/RDEN drivers
  real t_le_ns        = 6.27;    // PCLK to LE
  real t_wl_ns        = 1.10;    // RDEN to RWL, 16 columns of load
  real t_write_ns     = 1.0;     // WWL to cell flipped
  real c_rbl_ff       = 21.1;    // RBL, extracted column with its devices
  real i_read_ua      = 4.97;    // read stack, mean over the swing to the trip
  real v_trip_mv      = 343.0;   // sense inverter Vin = Vout
  real i_leak_row_na  = 0.019;   // RBL leakage of one unselected row holding 0
  real t_sense_ns     = 1.06;    // RBL at the trip to SO at VDDP/2
  real t_latch_ns     = 1.04;    // SO to QC, latch open
  real t_iso_ns       = 0.47;    // QC to Q, isolation and2_1
  real t_en_ns        = 2.01;    // CLK fall to EN (sequencer flop)
  real t_setup_ns     = 0.0;     // register window around the CLK rise
  real t_hold_ns      = 1.8;
  real i_array_na     = 2.76;    // power-down current parts, from VDD
  real i_header_na    = 1.03;
  real i_clamp_na     = 0.03;
  real i_seq_na       = 1.32;
  real i_trickle_ua   = 24.1;    // header trickle finger charging VDDP
  real c_vddp_pf      = 1.5;     // periphery capacitance on VDDP, estimated, not fitted
  real vddp_pd_mv     = 26.0;    // VDDP resting level in power-down

  // Observables for testbenches
  logic [15:0] mem [16];
  int  n_early  = 0;             // CE = 1 at a CLK rise while READY = 0, not carried out
  int  n_window = 0;             // input change inside the register window
  int  n_margin = 0;             // reads with negative margin or too slow a discharge
  int  n_supply = 0;             // CLAMP released before VDDP settled
  real ipd_na;
  real vddp_v;
  real wake_ns     = 0.0;
  real access_ns   = 0.0;        // last read: CLK rise to the last Q change
  real margin_mv   = 0.0;        // last read-1: RBL at the LE fall minus the trip

  function automatic real arg(input string name, input real fallback);
    real v;
    if ($value$plusargs({name, "=%f"}, v)) return v;
    return fallback;
  endfunction

  function automatic real max2(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // Read the plusargs
  initial begin
    vdd_v         = arg("vdd_v", vdd_v);
    vddp_drop_mv  = arg("vddp_drop_mv", vddp_drop_mv);
    t_pclk_ns     = arg("t_pclk_ns", t_pclk_ns);
    t_cq_ns       = arg("t_cq_ns", t_cq_ns);
    t_dec_ns      = arg("t_dec_ns", t_dec_ns);
    t_ckd_ns      = arg("t_ckd_ns", t_ckd_ns);
    t_le_ns       = arg("t_le_ns", t_le_ns);
    t_wl_ns       = arg("t_wl_ns", t_wl_ns);
    t_write_ns    = arg("t_write_ns", t_write_ns);
    c_rbl_ff      = arg("c_rbl_ff", c_rbl_ff);
    i_read_ua     = arg("i_read_ua", i_read_ua);
    v_trip_mv     = arg("v_trip_mv", v_trip_mv);
    i_leak_row_na = arg("i_leak_row_na", i_leak_row_na);
    t_sense_ns    = arg("t_sense_ns", t_sense_ns);
    t_latch_ns    = arg("t_latch_ns", t_latch_ns);
    t_iso_ns      = arg("t_iso_ns", t_iso_ns);
    t_en_ns       = arg("t_en_ns", t_en_ns);
    t_setup_ns    = arg("t_setup_ns", t_setup_ns);
    t_hold_ns     = arg("t_hold_ns", t_hold_ns);
    i_array_na    = arg("i_array_na", i_array_na);
    i_header_na   = arg("i_header_na", i_header_na);
    i_clamp_na    = arg("i_clamp_na", i_clamp_na);
    i_seq_na      = arg("i_seq_na", i_seq_na);
    i_trickle_ua  = arg("i_trickle_ua", i_trickle_ua);
    c_vddp_pf     = arg("c_vddp_pf", c_vddp_pf);
    vddp_pd_mv    = arg("vddp_pd_mv", vddp_pd_mv);
    ipd_na = i_array_na + i_header_na + i_clamp_na + i_seq_na;
    vddp_v = vddp_pd_mv * 1e-3;
  end

  // ---- sequencer (RTL on the kit's cell models) ----

  logic [15:0] qc = '0;
  wire  [15:0] q_iso;
  wire         pclk, sleep_t, sleep_m, clamp, ready_seq;

  ankerbit_seq u_seq (
    .CLK(CLK), .PD(PD), .QC(qc), .PCLK(pclk), .SLEEP_T(sleep_t), .SLEEP_M(sleep_m),
    .CLAMP(clamp), .READY(ready_seq), .Q(q_iso)
  );

  // The kit cells carry no delay here, so EN's flop delay and the isolation AND are added at
  // the pins. A Q change that EN causes (the clear after a PD rise) takes both.
  real t_ready_change = -1.0e9;
  always @(ready_seq) begin
    t_ready_change = $realtime;
    READY <= #(t_en_ns) ready_seq;
  end
  always @(q_iso)
    Q <= #(t_ready_change == $realtime ? t_en_ns + t_iso_ns : t_iso_ns) q_iso;

  // Take the pins' first values: the cells settle in time step 0, before the blocks above wait
  initial begin
    #(0.001);
    Q = q_iso;
    READY = ready_seq;
  end

  // ---- header and VDDP ----

  real t_header_on = 0.0;
  bit  vddp_settled = 1'b0;

  // Charge VDDP through the trickle finger: t = C * dV / I
  always @(negedge sleep_t) begin
    real t_charge;
    t_header_on = $realtime;
    t_charge = c_vddp_pf * 1e3 * (vdd_v - vddp_drop_mv * 1e-3 - vddp_pd_mv * 1e-3) / i_trickle_ua;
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

  // ---- accesses before READY ----

  always @(posedge CLK)
    if (CE === 1'b1 && ready_seq !== 1'b1) n_early++;

  // ---- input registers and their window ----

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

  // ---- one access, timed from the CLK rise ----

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
      t_one  = t_pclk_ns + t_le_ns + t_latch_ns;
      t_zero = t_wordline() + t_discharge() + t_sense_ns + t_latch_ns;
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
        access_ns = max2(rising !== '0 ? t_one : 0.0, falling !== '0 ? t_zero : 0.0) + t_iso_ns;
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
