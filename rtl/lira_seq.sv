// lira_seq: LIRA's mode logic on VDDL (the architecture's Modes and Logic; second review of the
// plan, case 4). Synthesisable SystemVerilog; the flow's synthesis maps it on the kit's standard cells.
//
// Normal mode (TEST low): ON_A = ON_B = CHIP through two gates each (the select and the reset gate),
// HIZ = TAP_A = TAP_B = 0.
// Test mode (TEST high, synchronised): CHIP is the clock (at most 20 MHz). The ring A on, A off, B on,
// B off advances on each STEP (synchronised, its rising edge; one STEP that comes during a change is
// kept and served after it), from A on after RST_N or entry. Every change of ON goes:
//   edge k     HIZ falls                       (the biases drive; entry: HIZ is already low, and ON
//                                                leaves CHIP for the safe state, both stacks off, at
//                                                the falling edge after it)
//   edge k+1   ON (and TAP) take the new state (the bias of the stack under test still driving)
//   edge k+3   HIZ rises                       (two periods after ON: 100 ns at 20 MHz. One period is
//                                                the 50 ns that the architecture asks at 20 MHz with
//                                                no margin: ON's output passes one gate more than
//                                                HIZ's, and ron read 49.71 to 49.82 ns with one)
// Only the stack under test is tapped; lira_bias opens on HIZ and its own TAP alone.
// Exit (TEST low, synchronised): HIZ and both TAPs fall at one edge; at the next both stacks go off,
// and ON returns to CHIP at the falling edge after it (ON changes a period after HIZ falls).
// RST_N is asynchronous: every output is low while it is low (each through its gate, at once, whatever
// CHIP does); its release reaches the registers through two flops clocked by CHIP, so no register
// leaves reset at an edge, and every output stays low until CHIP has clocked them ("every output low in
// reset and while unknown inputs settle"). TEST's and STEP's synchronisers are two flops each. The logic
// bench (benches/logic_tb.sv) checks these orders on this RTL and on the flow's gate netlist.
module lira_seq (
  input  logic CHIP,   // chip stream (normal mode); the sequencer's clock (test mode)
  input  logic TEST,   // test-mode enable, from the tester, asynchronous to CHIP
  input  logic STEP,   // tester strobe: next state of the ring, asynchronous to CHIP
  input  logic RST_N,  // asynchronous reset, active low
  output logic ON_A,   // stack A on
  output logic ON_B,   // stack B on
  output logic HIZ,    // open the bias of the stack that is tapped
  output logic TAP_A,  // route FORCE, SENSEP, SENSEN to stack A
  output logic TAP_B   // to stack B
);

  // reset release, synchronised to CHIP
  logic rst_s1, rst_s2;
  always_ff @(posedge CHIP or negedge RST_N)
    if (!RST_N) {rst_s2, rst_s1} <= 2'b00;
    else        {rst_s2, rst_s1} <= {rst_s1, 1'b1};

  // TEST and STEP synchronisers; step_d is STEP's synchronised level one edge late (edge detect)
  logic test_s1, test_s2, step_s1, step_s2, step_d;
  always_ff @(posedge CHIP or negedge rst_s2)
    if (!rst_s2) {test_s2, test_s1, step_d, step_s2, step_s1} <= '0;
    else         {test_s2, test_s1, step_d, step_s2, step_s1} <= {test_s1, TEST, step_s2, step_s1, STEP};
  wire step_rise = step_s2 & ~step_d;

  // the ring: 0 A on, 1 A off, 2 B on, 3 B off
  localparam logic [2:0] SETTLED = 3'd0,  // HIZ high, nothing pending
                         LOAD    = 3'd1,  // HIZ low: ON and the taps load at the next edge
                         HOLD    = 3'd2,  // ON loaded: HIZ stays low a period more
                         RAISE   = 3'd3,  // HIZ rises at the next edge
                         EXIT    = 3'd4;  // leaving: HIZ and the taps fell, both stacks go off next
  logic       mode;     // test mode: the outputs come from the registers below
  logic [1:0] ring;     // the state the registers hold or are about to load
  logic [2:0] phase;
  logic       pend;     // a STEP seen during a change, served when it ends
  logic       on_a_q, on_b_q, hiz_q, tap_a_q, tap_b_q;

  always_ff @(posedge CHIP or negedge rst_s2)
    if (!rst_s2) begin
      mode <= 1'b0; ring <= 2'd0; phase <= SETTLED; pend <= 1'b0;
      {on_a_q, on_b_q, hiz_q, tap_a_q, tap_b_q} <= '0;
    end else if (!test_s2) begin
      // normal mode, or leaving test mode: HIZ and the taps fall at one edge with ON held; both
      // stacks go off at the next, and ON returns to CHIP when sel follows mode (the falling edge)
      if (hiz_q | tap_a_q | tap_b_q) begin
        {hiz_q, tap_a_q, tap_b_q} <= '0; phase <= EXIT;
      end else begin
        mode <= 1'b0; on_a_q <= 1'b0; on_b_q <= 1'b0; phase <= SETTLED;
      end
      ring <= 2'd0; pend <= 1'b0;
    end else if (!mode || phase == EXIT) begin
      // entry (or TEST back during an exit): ON leaves CHIP, or the state held, for both stacks off
      // with HIZ low; A on loads at the next edge
      mode <= 1'b1; ring <= 2'd0; phase <= LOAD; pend <= step_rise;
      {on_a_q, on_b_q, hiz_q, tap_a_q, tap_b_q} <= '0;
    end else begin
      case (phase)
        SETTLED:
          if (step_rise | pend) begin         // HIZ falls; ON changes at the next edge
            hiz_q <= 1'b0; ring <= ring + 2'd1; phase <= LOAD; pend <= 1'b0;
          end
        LOAD: begin                            // ON and the taps take the ring's state, HIZ low
          on_a_q  <= (ring == 2'd0);
          on_b_q  <= (ring == 2'd2);
          tap_a_q <= ~ring[1];
          tap_b_q <=  ring[1];
          phase   <= HOLD;
          pend    <= pend | step_rise;
        end
        HOLD: begin                            // a period after ON, HIZ still low
          phase <= RAISE; pend <= pend | step_rise;
        end
        RAISE: begin                           // HIZ rises two periods after ON
          hiz_q <= 1'b1; phase <= SETTLED; pend <= pend | step_rise;
        end
        default: phase <= SETTLED;             // EXIT is served above; 5 to 7 unused
      endcase
    end

  // the output select: mode, taken at CHIP's falling edge, while CHIP is low. Switched at the rising
  // edge, the select would pass CHIP's rise at entry for a clock-to-output time (a runt pulse on ON);
  // switched while CHIP is low, ON leaves CHIP and returns to it with no pulse.
  logic sel;
  always_ff @(negedge CHIP or negedge rst_s2)
    if (!rst_s2) sel <= 1'b0;
    else         sel <= mode;

  // outputs: in normal mode ON follows CHIP through the select and the reset gate; every output passes
  // a gate of RST_N, so all fall together, at once, when it goes low. ON's gate also waits for the
  // release to pass rst_s2 (two rising edges of CHIP): after power-up, ON stays low until CHIP runs,
  // never following an input that has not settled (the registers are held by rst_s2 already).
  wire run = RST_N & rst_s2;
  assign ON_A  = run & (sel ? on_a_q : CHIP);
  assign ON_B  = run & (sel ? on_b_q : CHIP);
  assign HIZ   = RST_N & hiz_q;
  assign TAP_A = RST_N & tap_a_q;
  assign TAP_B = RST_N & tap_b_q;

endmodule
