// logic_tb: lira_seq (the RTL, or the flow's gate netlist with the kit's cell models) driving lira_model,
// self-checking (tools/logic.py runs it on both; the architecture's Modes and Logic; the plan's review L2,
// P8). Icarus 13, iverilog -g2012. Two tops:
//
// logic_tb  the sequencer into the model's control pins. CHIP is a 127-chip PN stream at 200 Mchip/s in
//           normal mode and a 20 MHz clock (the fastest test mode allows) from 3 periods before TEST
//           rises to 8 after it falls, as the tester drives it. Each scenario runs once for each of
//           NPH phases of TEST's and STEP's edges against CHIP's rising edge (0, 1 ps after it, and on
//           across the period to 1 ps before the next): reset release; entry; five STEPs (round the
//           ring and one more); two STEPs 2.4 periods apart (the second comes during the change);
//           exit from each of the four states; exit 0 to 3 periods after a STEP (during the change);
//           TEST back 1.2 periods after it fell (re-entry during the exit); RST_N in test mode, then
//           released with TEST high (from A on after RST_N).
//           The checks, on the outputs sampled 1 ps after every CHIP edge (both edges; the netlists
//           have zero delay, so a sample is the edge's settled value), numbered j:
//             every output known once reset is released, and low while RST_N is low;
//             an output changes only at a CHIP or RST_N edge, and once in an instant (no glitch; an
//               instant where CHIP and RST_N both change is let pass);
//             ON_A or ON_B changes at j only with HIZ low at j - 2, j - 1 and j (HIZ low a period
//               before any change of ON: in test mode, at entry and on exit);
//             a TAP rises only with HIZ low at j - 2 to j; a TAP falls only with HIZ low after it;
//             HIZ rises at j only if the last change of ON or TAP was at j - 4 exactly (two periods
//               later: rtl/lira_seq.sv's header says why) and at least 50 ns before;
//             HIZ falling at j without a TAP change (a STEP) is followed by a change of ON or TAP at
//               j + 2 exactly (ON one period after HIZ drops);
//             TAP_A and TAP_B never both high; HIZ high only with one TAP high;
//             at each HIZ rise the state (ON_A, ON_B, TAP_A, TAP_B) is one of the ring's four and the
//               next one the scenario expects (A on at entry and after RST_N, one on for each STEP);
//             the model's OPEN_A, OPEN_B: the tapped stack's pad B open while HIZ is high (stack A in
//               A on and A off, B in B on and B off), neither otherwise; its RINGS stays 0;
//             in normal mode (from 5 periods after TEST falls, and from the second rising edge of
//               CHIP after RST_N's release, which passes rst_s1 and rst_s2) ON_A = ON_B = CHIP at
//               every sample and HIZ, TAP_A, TAP_B low;
//             each scenario ends settled where it should (its state with HIZ high, or normal mode),
//               with every expected change served.
//           Prints "FAIL t=... : what" for each failure (at most MAXPRINT of them), then one line
//           "LOGIC_RESULT checks=N failures=M min_on_to_hiz_ns=T steps=S reset_rings=R" and "LOGIC_END".
// reset_tb  the reset test: RST_N low with every input unknown (x), RST_N released with the inputs still
//           unknown, then the inputs driven (TEST low, STEP low, CHIP a 20 MHz clock); every output is
//           checked low while RST_N is low and while the inputs are still unknown after its release
//           (every 5 ns; a failure each sample); after 4 driven periods each output is sampled at every CHIP
//           edge for 16 periods, then with TEST high (entry and two STEPs) for 16 more: an output that
//           is ever x or z there counts once. Prints "RESET_RESULT unknown_outputs=U low_failures=L
//           samples=S" and "RESET_END".
// The model's parameter file comes as the macro LIRA_MODEL_PARAMS (as in model_tb.sv).
`timescale 1ps/1fs
`ifndef LIRA_MODEL_PARAMS
  `define LIRA_MODEL_PARAMS "lira_model.par"
`endif

module logic_tb #(
  parameter int  NPH = 10,           // phases of TEST's and STEP's edges across the CHIP period
  parameter int  MAXPRINT = 40       // failures printed (all are counted)
);
  localparam real TT = 50000.0;      // ps: CHIP in test mode, 20 MHz
  localparam real TC = 5000.0;       // ps: a chip in normal mode, 200 Mchip/s
  localparam real NS50 = 50000.0;    // ps: HIZ rises at least 50 ns after ON (the architecture's Modes)

  logic CHIP = 1'b0, TEST = 1'b0, STEP = 1'b0, RST_N = 1'b1;
  wire  ON_A, ON_B, HIZ, TAP_A, TAP_B;
  lira_seq dut (.CHIP(CHIP), .TEST(TEST), .STEP(STEP), .RST_N(RST_N),
                .ON_A(ON_A), .ON_B(ON_B), .HIZ(HIZ), .TAP_A(TAP_A), .TAP_B(TAP_B));

  // the model sees the sequencer's outputs once reset has set them (its pins must be known after time 0)
  logic started = 1'b0;
  wire  m_on_a = started ? ON_A : 1'b0, m_on_b = started ? ON_B : 1'b0, m_hiz = started ? HIZ : 1'b0;
  wire  m_tap_a = started ? TAP_A : 1'b0, m_tap_b = started ? TAP_B : 1'b0;
  real  rfin_re = 0.0, rfin_im = 0.0, rfout_re, rfout_im;  // no carrier: the bench judges the control pins
  logic OPEN_A, OPEN_B;
  int   RINGS;
  lira_model #(.PARAMS(`LIRA_MODEL_PARAMS), .FC(1.0e9), .DT(20e-9)) model (
    .RFIN_RE(rfin_re), .RFIN_IM(rfin_im), .RFOUT_RE(rfout_re), .RFOUT_IM(rfout_im),
    .ON_A(m_on_a), .ON_B(m_on_b), .HIZ(m_hiz), .TAP_A(m_tap_a), .TAP_B(m_tap_b),
    .OPEN_A(OPEN_A), .OPEN_B(OPEN_B), .RINGS(RINGS));

  // ---------------------------------------------------------------- failures
  int failures = 0, checks = 0, steps_served = 0;
  real min_on_to_hiz = 1.0e30;
  task automatic fail(input string what);
    failures++;
    if (failures <= MAXPRINT) $display("FAIL t=%0.3f ns : %s", $realtime / 1000.0, what);
  endtask
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // ---------------------------------------------------------------- CHIP
  int   chip_src = 0;                // 0 held low, 1 the 20 MHz test clock, 2 the PN stream
  logic [6:0] lfsr = 7'b1111111;     // x^7 + x^6 + 1
  real  t_chip = -1.0, t_rst = -1.0; // the last change of CHIP, of RST_N
  task automatic set_chip(input logic v);
    if (CHIP !== v) begin t_chip = $realtime; CHIP = v; end
  endtask
  int   rings_seen = 0, reset_rings = 0;
  // RST_N low drops every output at once (asynchronous): an ON change the model sees in that instant
  // before HIZ's is no ordering fault; it is counted apart (reset_rings), never as a failure
  task automatic set_rst(input logic v);
    if (RST_N !== v) begin
      t_rst = $realtime;
      if (RINGS != rings_seen) begin
        fail($sformatf("the model counts %0d ON changes with its pad B open", RINGS - rings_seen));
        rings_seen = RINGS;
      end
      RST_N = v;
      if (v === 1'b0) begin
        #1;
        reset_rings += RINGS - rings_seen;
        rings_seen = RINGS;
      end
    end
  endtask
  initial forever
    case (chip_src)
      1:       begin set_chip(1'b1); #(TT / 2); set_chip(1'b0); #(TT / 2); end
      2:       begin set_chip(lfsr[6]); lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]}; #(TC); end
      default: begin set_chip(1'b0); #(TC); end
    endcase

  // ---------------------------------------------------------------- the outputs' timing
  // an output changes only at a CHIP or RST_N edge, and once in an instant
  real t_out [0:4];
  initial for (int i = 0; i < 5; i++) t_out[i] = -1.0;
  task automatic out_changed(input int i, input string name);
    if (!started) return;
    if ($realtime != t_chip && $realtime != t_rst) fail($sformatf("%s changed away from any CHIP or RST_N edge", name));
    // twice in one instant: a glitch, unless CHIP and RST_N changed in that instant (two inputs that
    // switch together make a pulse as long as their skew in any gate that joins them)
    if ($realtime == t_out[i] && !(t_chip == t_rst && t_rst == $realtime))
      fail($sformatf("%s changed twice in one instant (a glitch)", name));
    t_out[i] = $realtime;
  endtask
  always @(ON_A)  out_changed(0, "ON_A");
  always @(ON_B)  out_changed(1, "ON_B");
  always @(HIZ)   out_changed(2, "HIZ");
  always @(TAP_A) out_changed(3, "TAP_A");
  always @(TAP_B) out_changed(4, "TAP_B");

  // ---------------------------------------------------------------- expectations
  int  expq [$];                     // the states the next HIZ rises must show, in order
  bit  normal_check = 1'b0;          // normal mode: ON = CHIP, the rest low
  int  st = 0;                       // the state the scenario has asked for
  function automatic string sname(input int s);
    case (s) 0: return "A on"; 1: return "A off"; 2: return "B on"; 3: return "B off"; default: return "none"; endcase
  endfunction
  // the ring's state from the outputs, or -1
  function automatic int decode(input logic on_a, on_b, tap_a, tap_b);
    case ({on_a, on_b, tap_a, tap_b})
      4'b1010: return 0;
      4'b0010: return 1;
      4'b0101: return 2;
      4'b0001: return 3;
      default: return -1;
    endcase
  endfunction

  // ---------------------------------------------------------------- the sampled checks
  logic [4:0] h [0:2];               // {ON_A, ON_B, HIZ, TAP_A, TAP_B} at samples j, j - 1, j - 2
  int  j = 0, last_chg = -100, want_chg = -1;
  real t_last_on = -1.0e30;
  bit  hist = 1'b0;                  // history valid (set at each sample after reset)

  always @(CHIP) begin : sample
    logic [4:0] o;
    bit on_chg, tap_chg, tap_rise, tap_fall;
    int s;
    real t_edge;
    t_edge = $realtime;
    #1;
    if (!started) disable sample;
    o = {ON_A, ON_B, HIZ, TAP_A, TAP_B};
    if (RST_N !== 1'b1) begin
      check(o === 5'b0, $sformatf("outputs %b while RST_N is low", o));
      hist = 1'b0;
      disable sample;
    end
    if (^o === 1'bx) begin
      fail($sformatf("an output is unknown: ON_A ON_B HIZ TAP_A TAP_B = %b", o));
      disable sample;
    end
    if (!hist) begin                 // the first sample after reset: the reset state before it
      h[1] = 5'b0; h[2] = 5'b0; j = 0; last_chg = -100; want_chg = -1; hist = 1'b1;
      t_last_on = -1.0e30;
    end
    j++;
    h[0] = o;
    on_chg   = o[4:3] != h[1][4:3];
    tap_rise = |(o[1:0] & ~h[1][1:0]);
    tap_fall = |(~o[1:0] & h[1][1:0]);
    tap_chg  = tap_rise | tap_fall;
    if (on_chg) begin
      check(!o[2] && !h[1][2] && !h[2][2], $sformatf("ON changed (%b to %b) with HIZ high within a period (HIZ %b %b %b)",
            h[1][4:3], o[4:3], h[2][2], h[1][2], o[2]));
      t_last_on = t_edge;
    end
    if (tap_rise) check(!o[2] && !h[1][2] && !h[2][2], "a TAP rose with HIZ high within a period");
    if (tap_fall) check(!o[2], "a TAP fell with HIZ still high");
    if (j == want_chg) check(on_chg || tap_chg, "HIZ fell for a change, but ON and TAP did not change a period later");
    if (on_chg || tap_chg) last_chg = j;
    if (o[2] && !h[1][2]) begin      // HIZ rose
      check(last_chg == j - 4, $sformatf("HIZ rose %0d half-periods after the last change of ON or TAP, not 4", j - last_chg));
      check(t_edge - t_last_on >= NS50, $sformatf("HIZ rose %0.3f ns after ON changed, under 50 ns", (t_edge - t_last_on) / 1000.0));
      if (t_edge - t_last_on < min_on_to_hiz) min_on_to_hiz = t_edge - t_last_on;
      s = decode(o[4], o[3], o[1], o[0]);
      check(s >= 0, $sformatf("HIZ rose in no state of the ring (ON_A ON_B TAP_A TAP_B = %b)", {o[4:3], o[1:0]}));
      if (expq.size() == 0) fail($sformatf("HIZ rose in state %s, no change was asked for", sname(s)));
      else begin
        check(s == expq[0], $sformatf("HIZ rose in state %s, %s expected", sname(s), sname(expq[0])));
        void'(expq.pop_front());
        steps_served++;
      end
    end
    if (!o[2] && h[1][2] && !tap_chg) want_chg = j + 2;   // HIZ fell for a change of state
    check(!(o[1] && o[0]), "TAP_A and TAP_B both high");
    if (o[2]) check(o[1] ^ o[0], "HIZ high with no TAP high");
    // the model: the tapped stack's pad B open while HIZ is high
    check(OPEN_A === (o[2] & o[1]) && OPEN_B === (o[2] & o[0]),
          $sformatf("the model's OPEN_A OPEN_B %b%b with HIZ %b TAP_A %b TAP_B %b", OPEN_A, OPEN_B, o[2], o[1], o[0]));
    if (o[2]) begin
      s = decode(o[4], o[3], o[1], o[0]);
      check(OPEN_A === (s == 0 || s == 1) && OPEN_B === (s == 2 || s == 3),
            $sformatf("in state %s the model opens pad B of A %b, of B %b", sname(s), OPEN_A, OPEN_B));
    end
    if (RINGS != rings_seen) begin
      fail($sformatf("the model counts %0d ON changes with its pad B open", RINGS - rings_seen));
      rings_seen = RINGS;
    end
    if (normal_check)
      check(o[4] === CHIP && o[3] === CHIP && o[2:0] === 3'b0,
            $sformatf("normal mode: ON_A ON_B HIZ TAP_A TAP_B = %b with CHIP %b", o, CHIP));
    h[2] = h[1];
    h[1] = o;
  end

  // ---------------------------------------------------------------- the tester
  real ph;                           // ps after CHIP's rising edge: this pass's phase
  task automatic rise_at(input real off);  // off after the next rising edge of CHIP
    @(posedge CHIP);
    if (off > 0) #(off);
  endtask
  task automatic periods(input int n);
    repeat (n) @(posedge CHIP);
  endtask
  task automatic settled(input string where);
    checks++;
    if (expq.size() != 0) fail($sformatf("%s: %0d expected change(s) not served", where, expq.size()));
    if (HIZ !== 1'b1 || decode(ON_A, ON_B, TAP_A, TAP_B) != st)
      fail($sformatf("%s: not settled in %s (ON_A ON_B HIZ TAP_A TAP_B = %b%b%b%b%b)", where, sname(st),
                     ON_A, ON_B, HIZ, TAP_A, TAP_B));
  endtask
  task automatic to_clock();         // the tester slows CHIP to the test clock
    normal_check = 1'b0;
    chip_src = 1;
    periods(3);
  endtask
  task automatic to_stream(input int chips);  // normal mode at 200 Mchip/s for chips chips
    chip_src = 2;
    #(TC * 2);
    normal_check = 1'b1;
    #(TC * chips);
    normal_check = 1'b0;
  endtask
  task automatic enter(input real off);
    rise_at(off);
    TEST = 1'b1;
    expq.push_back(0);
    st = 0;
    periods(7);
    settled("entry");
  endtask
  task automatic step(input real off, input int wait_periods = 6);
    rise_at(off);
    STEP = 1'b1;
    st = (st + 1) % 4;
    expq.push_back(st);
    periods(2);
    STEP = 1'b0;
    periods(wait_periods);
  endtask
  task automatic leave(input real off);
    rise_at(off);
    TEST = 1'b0;
    periods(5);
    normal_check = 1'b1;
    periods(4);
    checks++;
    if (expq.size() != 0) fail($sformatf("exit: %0d expected change(s) not served", expq.size()));
    expq.delete();
  endtask

  initial begin
    // reset from power-up: RST_N low 1 ns after time 0, the model picks up the outputs 1 ns later
    #1000;
    set_rst(1'b0);
    #1000;
    started = 1'b1;
    chip_src = 2;
    #(TC * 20);
    for (int p = 0; p < NPH; p++) begin
      // the phase: 0, 1 ps, then across the period, the last 1 ps before the next rising edge
      ph = p == 0 ? 0.0 : (p == 1 ? 1.0 : (p == NPH - 1 ? TT - 1.0 : TT * (p - 1) / (NPH - 2)));
      // reset release in normal mode
      chip_src = 2;
      #(TC * 3 + ph / 10);
      set_rst(1'b1);
      periods(2);                     // the release passes rst_s1 and rst_s2
      to_stream(40);
      // entry, round the ring and one more
      to_clock();
      enter(ph);
      for (int i = 0; i < 5; i++) step(ph + i * TT / 7.0 - (ph + i * TT / 7.0 >= TT ? TT : 0.0));
      settled("five STEPs");
      // two STEPs 2.4 periods apart: the second comes during the first's change
      rise_at(ph);
      STEP = 1'b1; st = (st + 1) % 4; expq.push_back(st);
      #(TT * 1.2); STEP = 1'b0; #(TT * 1.2);
      STEP = 1'b1; st = (st + 1) % 4; expq.push_back(st);
      #(TT * 1.2); STEP = 1'b0;
      periods(8);
      settled("a STEP during a change");
      // exit from each state, with normal mode between
      for (int s = 0; s < 4; s++) begin
        if (s > 0) begin to_clock(); enter(ph); end
        while (st != s) step(ph);
        settled("before exit");
        leave(ph);
        to_stream(20);
      end
      // exit 0 to 3 periods after a STEP's rising edge: during the change
      for (int d = 0; d < 4; d++) begin
        to_clock();
        enter(ph);
        rise_at(ph);
        STEP = 1'b1; st = (st + 1) % 4; expq.push_back(st);
        if (d > 0) periods(d);
        if (ph > 0) #(ph);
        TEST = 1'b0;
        periods(1);
        STEP = 1'b0;
        periods(2);
        expq.delete();
        periods(2);
        normal_check = 1'b1;
        periods(4);
        to_stream(10);
      end
      // re-entry during the exit: TEST back 1.2 periods after it fell
      to_clock();
      enter(ph);
      step(ph);
      rise_at(ph);
      TEST = 1'b0;
      #(TT * 1.2);
      TEST = 1'b1;
      expq.delete();                  // the exit, if the sequencer saw it, ends in A on again
      periods(1);
      expq.push_back(0);
      periods(3);
      if (expq.size() != 0 && HIZ === 1'b1 && decode(ON_A, ON_B, TAP_A, TAP_B) == 1) begin
        // TEST's low was not seen (1.2 periods, asynchronous): the sequencer stayed in A off
        expq.delete();
        st = 1;
      end else st = 0;
      periods(6);
      settled("re-entry during an exit");
      // RST_N in test mode (state B on), released with TEST high: A on again
      while (st != 2) step(ph);
      settled("before RST_N");
      rise_at(ph);
      set_rst(1'b0);
      expq.delete();
      periods(3);
      rise_at(ph);
      set_rst(1'b1);
      expq.push_back(0); st = 0;
      periods(10);
      settled("RST_N released in test mode");
      leave(ph);
      // the next pass starts in reset
      rise_at(ph);
      normal_check = 1'b0;
      set_rst(1'b0);
      periods(2);
    end
    checks++;
    if (RINGS != rings_seen) fail($sformatf("the model counts %0d ON changes with its pad B open at the end", RINGS - rings_seen));
    $display("LOGIC_RESULT checks=%0d failures=%0d min_on_to_hiz_ns=%0.3f steps=%0d reset_rings=%0d", checks,
             failures, min_on_to_hiz / 1000.0, steps_served, reset_rings);
    $display("LOGIC_END");
    $finish;
  end
endmodule


module reset_tb;
  localparam real TT = 50000.0;      // ps: the 20 MHz test clock
  logic CHIP = 1'bx, TEST = 1'bx, STEP = 1'bx, RST_N = 1'bx;
  wire  ON_A, ON_B, HIZ, TAP_A, TAP_B;
  lira_seq dut (.CHIP(CHIP), .TEST(TEST), .STEP(STEP), .RST_N(RST_N),
                .ON_A(ON_A), .ON_B(ON_B), .HIZ(HIZ), .TAP_A(TAP_A), .TAP_B(TAP_B));

  int  low_failures = 0, samples = 0;
  bit  bad [0:4];                    // each output ever unknown in the counted window
  bit  counting = 1'b0, driving = 1'b0;
  string NAMES [0:4] = '{"ON_A", "ON_B", "HIZ", "TAP_A", "TAP_B"};

  // every output low while RST_N is low, and while the inputs are unknown after its release: every 5 ns
  bit  unsettled = 1'b1;             // the inputs not driven yet
  initial forever begin
    #5000;
    if ((RST_N === 1'b0 || unsettled) && {ON_A, ON_B, HIZ, TAP_A, TAP_B} !== 5'b0) begin
      low_failures++;
      if (low_failures <= 10)
        $display("FAIL t=%0.3f ns : outputs %b while RST_N is %b and the inputs %s", $realtime / 1000.0,
                 {ON_A, ON_B, HIZ, TAP_A, TAP_B}, RST_N, unsettled ? "unknown" : "driven");
    end
  end
  // CHIP, once driven
  initial forever begin
    if (driving) begin CHIP = 1'b1; #(TT / 2); CHIP = 1'b0; #(TT / 2); end
    else #1000;
  end
  // the counted samples, 1 ps after each CHIP edge
  always @(CHIP) if (counting) begin
    #1;
    samples++;
    foreach (bad[i]) begin
      logic v;
      case (i) 0: v = ON_A; 1: v = ON_B; 2: v = HIZ; 3: v = TAP_A; default: v = TAP_B; endcase
      if (v === 1'bx || v === 1'bz) begin
        if (!bad[i]) $display("FAIL t=%0.3f ns : %s is %b after the inputs were driven", $realtime / 1000.0, NAMES[i], v);
        bad[i] = 1'b1;
      end
    end
  end

  initial begin
    int unknown;
    foreach (bad[i]) bad[i] = 1'b0;
    #1000;
    RST_N = 1'b0;                    // inputs unknown, RST_N low
    #200000;
    RST_N = 1'b1;                    // released, the inputs still unknown
    #200000;
    TEST = 1'b0; STEP = 1'b0;        // the tester drives them
    CHIP = 1'b0;
    unsettled = 1'b0;
    driving = 1'b1;
    repeat (4) @(posedge CHIP);
    counting = 1'b1;
    repeat (16) @(posedge CHIP);
    #(TT / 4);
    TEST = 1'b1;                     // entry and two STEPs
    repeat (6) @(posedge CHIP);
    repeat (2) begin
      #(TT / 3); STEP = 1'b1;
      repeat (2) @(posedge CHIP);
      STEP = 1'b0;
      repeat (3) @(posedge CHIP);
    end
    @(posedge CHIP);
    #2;
    counting = 1'b0;
    unknown = 0;
    foreach (bad[i]) unknown += bad[i];
    $display("RESET_RESULT unknown_outputs=%0d low_failures=%0d samples=%0d", unknown, low_failures, samples);
    $display("RESET_END");
    $finish;
  end
endmodule
