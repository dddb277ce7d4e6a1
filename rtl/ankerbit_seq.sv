// ankerbit power-down sequencer

module ankerbit_seq (
    input  logic        CLK,
    input  logic        PD,
    input  logic [15:0] QC,
    output wire         PCLK,
    output logic        SLEEP_T,
    output logic        SLEEP_M,
    output logic        CLAMP,
    output logic        READY,
    output wire  [15:0] Q
);

  // kit cell nets
  wire  pd_n;
  wire  set_s;
  wire  rst_r;
  wire  asleep;
  wire  asleep_n;
  wire  cks;
  wire  cks_n;

  // flops
  logic s1, s2;
  logic en;

  // asleep latch

  // Invert PD for the set term and EN's D.
  (* keep, dont_touch = "true" *)
  sg13g2_inv_1 u_pd_inv (.Y(pd_n), .A(PD));

  // Set on PD & ~EN. The set term leaves out CLK, so it stays constant in
  // power-down, and waits for EN, so an access that READY accepted still
  // finishes (DR-6). A PD rise in the high phase of a wake cycle sets asleep
  // while CLK is high, which only resets flops that are already 0.
  (* keep, dont_touch = "true" *)
  sg13g2_nor2_1 u_set (.Y(set_s), .A(pd_n), .B(en));

  // Clear on ~PD & ~CLK.
  (* keep, dont_touch = "true" *)
  sg13g2_nor2_1 u_rst (.Y(rst_r), .A(PD), .B(CLK));

  // Hold asleep in a static NOR pair, also with CLK stopped.
  (* keep, dont_touch = "true" *)
  sg13g2_nor2_1 u_latch_q (.Y(asleep), .A(rst_r), .B(asleep_n));
  (* keep, dont_touch = "true" *)
  sg13g2_nor2_1 u_latch_qn (.Y(asleep_n), .A(set_s), .B(asleep));

  // clock gates
  // In power-down CLK reaches only u_rst and the two clock gates, and a static
  // input holds each of their outputs, so nothing toggles.

  // Gate CKS = CLK & ~asleep. A PD fall within ~2 ns before a CLK rise can
  // delay that CKS edge, which s1 may then miss and s2 cannot. CLK must stay
  // on A, next to the output: on B it kicks the stack node below VSS each
  // cycle and the power-down leakage rises from 1.95 to 3.06 nA (tt, 0.8 V).
  (* keep, dont_touch = "true" *)
  sg13g2_and2_1 u_cks_gate (.X(cks), .A(CLK), .B(asleep_n));

  // Gate PCLK = CLK & EN, whole pulses because EN moves at CLK falling.
  (* keep, dont_touch = "true" *)
  sg13g2_and2_1 u_pclk_gate (.X(PCLK), .A(CLK), .B(en));

  // Invert CKS, not CLK, so that EN's clock is still in power-down.
  (* keep, dont_touch = "true" *)
  sg13g2_inv_1 u_cks_inv (.Y(cks_n), .A(cks));

  // reset synchroniser
  always_ff @(posedge cks or negedge asleep_n) begin
    if (!asleep_n) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= 1'b1;
      s2 <= s1;
    end
  end

  // EN flop at CLK falling, released by s2
  always_ff @(posedge cks_n or negedge s2) begin
    if (!s2) en <= 1'b0;
    else     en <= pd_n;
  end

  // outputs
  assign READY   = en;
  assign SLEEP_T = asleep;
  assign SLEEP_M = ~s1;
  assign CLAMP   = ~s2;

  // output isolation
  // Keep QC on A and READY on B. READY then cuts the NMOS stack, so a QC
  // resting mid-rail in power-down draws no crowbar current.
  for (genvar i = 0; i < 16; i++) begin : g_iso
    (* keep, dont_touch = "true" *)
    sg13g2_and2_1 u_iso (.X(Q[i]), .A(QC[i]), .B(en));
  end

endmodule
