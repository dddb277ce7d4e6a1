// ankerbit_seq -- power-down and wake-up sequencer of the ankerbit macro.
//
// Always-on (VDD). Hardened in sg13g2_stdcell; the clock gates, the static
// `asleep` latch and the output isolation are explicit kit cells marked
// dont_touch, the three flops are inferred (sg13g2_dfrbp*_1, reset to 0).
//
// Ports (SPICE order): CLK PD QC0..QC15 PCLK SLEEP_T SLEEP_M CLAMP READY Q0..Q15
//
//   asleep   static SR latch (two NOR2):
//            set   S = PD & ~EN    (only once EN = 0, so an access that READY
//                                   accepted finishes; EN falls only at CLK fall)
//            reset R = ~PD & ~CLK
//   CKS      = CLK & ~asleep        sequencer clock, constant 0 in power-down
//   s1, s2   reset synchroniser on CKS rising, reset while asleep: s1 <= 1, s2 <= s1
//   EN       flop on CLK falling (~CKS), reset while s2 = 0, D = ~PD; READY = EN
//   PCLK     = CLK & EN             periphery clock
//   SLEEP_T  = asleep               header trickle finger (PMOS gate), on as asleep clears
//   SLEEP_M  = ~s1                  header main fingers, on at the first synchroniser edge
//   CLAMP    = ~s2                  wordline clamps, released at the second CLK rising edge
//   Q[i]     = QC[i] & READY        output isolation
//
// Power-down state: asleep = 1, s1 = s2 = EN = 0. With PD steady high no gate
// output toggles although CLK runs: CLK reaches only the NOR2 (R) and the two
// AND2 clock gates, all of whose outputs are held by a static input.
// Power-up: PD = 1 alone brings every output to a known state. The first CLK
// fall clocks EN to ~PD = 0 whatever s2 holds, then S = 1 sets asleep and
// asleep resets s1 and s2; nothing needs a preset.
// Wake, worst case (PD falls just after CLK rises): asleep clears at CLK low
// (+50 ns), s1 at +100 ns, s2 at +200 ns, READY at +250 ns + t_cq.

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

  // nets driven by the explicit cells
  wire  pd_n;      // ~PD, feeds the set term and EN's D
  wire  set_s;     // S: set asleep
  wire  rst_r;     // R: clear asleep
  wire  asleep;    // 1 = powered down
  wire  asleep_n;  // latch complement, reset of the synchroniser
  wire  cks;       // sequencer clock CLK & ~asleep
  wire  cks_n;     // its inverse, clocks EN at CLK falling
  // flops
  logic s1, s2;    // reset synchroniser
  logic en;        // READY = EN, gates PCLK and Q

  // ---- asleep: static SR latch, touched only while CLK = 0 ----

  // PD inverter for the set term and the D of EN (PD is not a clock; CLK
  // gets no inverter).
  (* keep, dont_touch = "true" *)
  sg13g2_inv_1 u_pd_inv (.Y(pd_n), .A(PD));

  // S = ~(~PD | EN) = PD & ~EN. No CLK and no asleep in the set term: it is
  // constant in power-down, so CLK loses a load that would toggle, and it
  // resolves from PD alone once EN is known. EN falls only at a CLK fall, so
  // an access that READY accepted still finishes (DR-6). A PD rise in the high
  // phase of a wake cycle (EN = 0, nothing in flight) sets asleep while CLK is
  // high; that only resets flops that are already 0.
  (* keep, dont_touch = "true" *)
  sg13g2_nor2_1 u_set (.Y(set_s), .A(pd_n), .B(en));

  // R = ~(PD | CLK): clear in CLK low once PD is low; held 0 while PD = 1.
  (* keep, dont_touch = "true" *)
  sg13g2_nor2_1 u_rst (.Y(rst_r), .A(PD), .B(CLK));

  // Cross-coupled NOR latch: static, keeps its state with CLK stopped.
  (* keep, dont_touch = "true" *)
  sg13g2_nor2_1 u_latch_q (.Y(asleep), .A(rst_r), .B(asleep_n));
  (* keep, dont_touch = "true" *)
  sg13g2_nor2_1 u_latch_qn (.Y(asleep_n), .A(set_s), .B(asleep));

  // ---- clock gates: the only other loads of CLK ----

  // CKS = CLK & ~asleep, constant 0 in power-down. asleep changes only while
  // CLK = 0, so CKS gives whole pulses; a PD fall within ~2 ns before a CLK
  // rise can delay that one CKS edge, which s1 may then miss (s2 cannot, its
  // D is still 0). CLK on A, the NMOS next to the output: its stack node
  // stays between the rails in power-down; with CLK on B it is kicked below
  // VSS each cycle and the off NMOS above it leaks (1.95 vs 3.06 nA, tt 0.8 V).
  (* keep, dont_touch = "true" *)
  sg13g2_and2_1 u_cks_gate (.X(cks), .A(CLK), .B(asleep_n));

  // PCLK = CLK & EN. EN changes only at CLK falling, after CLK is low, so
  // PCLK has whole pulses only; constant 0 in power-down.
  (* keep, dont_touch = "true" *)
  sg13g2_and2_1 u_pclk_gate (.X(PCLK), .A(CLK), .B(en));

  // Inverter for the falling-edge EN flop; on CKS, not on CLK, so it is
  // constant (1) in power-down.
  (* keep, dont_touch = "true" *)
  sg13g2_inv_1 u_cks_inv (.Y(cks_n), .A(cks));

  // ---- reset synchroniser: the only flops that see asleep ----

  always_ff @(posedge cks or negedge asleep_n) begin
    if (!asleep_n) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= 1'b1;
      s2 <= s1;
    end
  end

  // ---- EN: one flop at CLK falling, released by s2 ----
  // PD clears it at a CLK falling edge; wake sets it at the CLK falling edge
  // after s2 rises, half a cycle before the first access.
  always_ff @(posedge cks_n or negedge s2) begin
    if (!s2) en <= 1'b0;
    else     en <= pd_n;
  end

  assign READY   = en;
  assign SLEEP_T = asleep;
  assign SLEEP_M = ~s1;
  assign CLAMP   = ~s2;

  // ---- output isolation: Q = 0 while READY = 0 ----
  // Each QC[i] lands only on its AND (A input); READY on B cuts the NMOS
  // stack, so a QC resting mid-rail in power-down draws no crowbar current.
  for (genvar i = 0; i < 16; i++) begin : g_iso
    (* keep, dont_touch = "true" *)
    sg13g2_and2_1 u_iso (.X(Q[i]), .A(QC[i]), .B(en));
  end

endmodule
