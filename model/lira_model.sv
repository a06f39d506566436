// lira_model: real-number model of lira_core on its board (LIRA, the architecture's "The model";
// design review P5). Complex envelope at the carrier FC as pairs of reals.
//
//   Port s (A = hybrid port 2, B = port 3; board_hybrid P1 = RFIN, P2 = A, P3 = B, P4 = RFOUT):
//     Z_X     = z_x[state] || z_pad_x || (z_lf + z_pad_b || z_b[state])
//     Z_s     = z_lb + z_pad_rf || (z_cc + Z_X)
//     Gamma_s = (Z_s - z0) / (Z_s + z0)
//   Gamma_off compresses with the incident amplitude A_s: Gamma_off * g(A_s); during an edge
//     Gamma_s = Gamma_off * g(A_s) + w_s (Gamma_on - Gamma_off * g(A_s)),  w_s the on-weight (0 to 1),
//     moving along a raised cosine w = w0 + (w1 - w0) (0.5 - 0.5 cos(pi t / T)), 10-90% in 0.5903 T.
//   The load on hybrid ports 2 and 3, with the chip's ground z_gnd common to both sides (the ground bond
//   beside each supply's bond through its on-chip decoupling, as tools/model.py measures it), has
//   the Z matrix Z_L = [[Z_A + z_gnd, z_gnd], [z_gnd, Z_B + z_gnd]], reflection G_L = (Z_L - z0)(Z_L + z0)^-1;
//   with a = (a1, a2, a3, 0) and b = S a (S the hybrid's four-port), ports 2 and 3 give
//     (I - S_pp G_L) b_p = S_p1 a1,  a_p = G_L b_p,  b4 = S41 a1 + S42 a2 + S43 a3 = RFOUT.
//   The incident amplitudes A_s = |b_2|, |b_3| depend on Gamma: fixed-point passes until they hold.
//
// Parameters: a file written by tools/model.py from block runs at one corner (the small-signal keys)
// and by the large-signal block runs (edge_*, delay_*, comp_*). Lines "KEY N v1 .. vN" (real keys:
// z0, freq_hz ascending, edge_on_s, edge_off_s, delay_on_s, delay_off_s, comp_a_v; count 0 = not
// measured) or "KEY N re1 im1 .. reN imN" (complex: the impedances z_* and s11 .. s44 at each
// freq_hz, comp_g at each comp_a_v); "#" starts a comment line. Every table is linear in FC between
// its points. A missing file, an unknown or repeated key, a wrong count, a word that is not a number,
// a missing key or FC outside freq_hz is a $fatal, never a default.
// Pins: their values at time 0 are the start state (no edge). Later, an ON change with no measured
// edge, a delay under half its edge (its 50% point would precede the pin), an incident amplitude
// above the compression table or an unknown control pin is a $fatal.
// Not synthesisable: a model for Icarus 13 (iverilog -g2012). Icarus takes only a literal for PARAMS
// in an instance (benches/model_tb.sv passes it as a macro).
`timescale 1ps/1fs

typedef logic [127:0] cplx;  // a complex number: {re, im} as two IEEE doubles

module lira_model #(
  parameter string PARAMS = "lira_model.par", // the parameter file
  parameter real   FC     = 1.0e9,            // carrier, Hz; must lie within the file's freq_hz
  parameter real   DT     = 10e-12            // s: the solve step while an edge is in progress
) (
  input  real  RFIN_RE, RFIN_IM,    // wave incident on RFIN, peak volts, complex envelope at FC (50 ohm)
  output real  RFOUT_RE, RFOUT_IM,  // wave leaving RFOUT into its 50 ohm load, peak volts
  input  logic ON_A, ON_B, HIZ, TAP_A, TAP_B,   // lira_core's control pins
  output logic OPEN_A, OPEN_B,      // that side's pad B undriven (HIZ and that side's TAP)
  output int   RINGS                // ON changes of a side while its pad B was open (Cb rings
                                    // through Lf unloaded): the test mode's ordering must keep it 0
);

  // ---------------------------------------------------------------- complex arithmetic
  function automatic cplx c(input real re, input real im); return {$realtobits(re), $realtobits(im)}; endfunction
  function automatic real re(input cplx z); return $bitstoreal(z[127:64]); endfunction
  function automatic real im(input cplx z); return $bitstoreal(z[63:0]); endfunction
  function automatic cplx cadd(input cplx a, input cplx b); return c(re(a) + re(b), im(a) + im(b)); endfunction
  function automatic cplx csub(input cplx a, input cplx b); return c(re(a) - re(b), im(a) - im(b)); endfunction
  function automatic cplx cmul(input cplx a, input cplx b);
    return c(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction
  function automatic cplx cdiv(input cplx a, input cplx b);
    real d = re(b) * re(b) + im(b) * im(b);
    if (d == 0.0) $fatal(1, "lira_model: division by a zero complex number");
    return c((re(a) * re(b) + im(a) * im(b)) / d, (im(a) * re(b) - re(a) * im(b)) / d);
  endfunction
  function automatic cplx cscale(input cplx a, input real k); return c(k * re(a), k * im(a)); endfunction
  function automatic real cabs(input cplx a); return $sqrt(re(a) * re(a) + im(a) * im(a)); endfunction
  // two impedances in parallel
  function automatic cplx par(input cplx a, input cplx b); return cdiv(cmul(a, b), cadd(a, b)); endfunction

  // ---------------------------------------------------------------- the parameter file
  localparam int NK = 39;
  localparam int MAXV = 4096;          // values a key may hold (pairs count twice)
  // kind: 0 real (N values), 1 complex at each frequency (N = freq_hz's count), 2 complex at each comp_a_v
  string NAME [0:NK-1] = '{"z0", "freq_hz", "edge_on_s", "edge_off_s", "delay_on_s", "delay_off_s", "comp_a_v",
    "z_x_off", "z_x_on", "z_x_off_tap", "z_x_on_tap", "z_b_off", "z_b_on", "z_b_open_off", "z_b_open_on",
    "z_cc", "z_pad_rf", "z_pad_x", "z_pad_b", "z_lb", "z_lf", "z_gnd",
    "s11", "s12", "s13", "s14", "s21", "s22", "s23", "s24", "s31", "s32", "s33", "s34", "s41", "s42", "s43", "s44",
    "comp_g"};
  localparam int K_Z0 = 0, K_FREQ = 1, K_EDGE_ON = 2, K_EDGE_OFF = 3, K_DELAY_ON = 4, K_DELAY_OFF = 5, K_COMP_A = 6,
                 K_ZX = 7, K_S11 = 22, K_COMP_G = 38;
  function automatic int kind(input int k);
    return k <= K_COMP_A ? 0 : (k == K_COMP_G ? 2 : 1);
  endfunction
  function automatic int key(input string name);
    for (int k = 0; k < NK; k++) if (NAME[k] == name) return k;
    return -1;
  endfunction

  real val [0:NK-1][0:MAXV-1];
  int  cnt [0:NK-1];                  // N as written; -1 = key not read

  // space, tab, line feed, carriage return (as codes: Icarus reads no "\r" escape)
  function automatic bit blank(input byte ch); return ch == 32 || ch == 9 || ch == 10 || ch == 13; endfunction
  // the next blank-separated word of line from pos (empty at the end)
  task automatic word(input string line, inout int pos, output string w);
    int first;
    while (pos < line.len() && blank(line[pos])) pos++;
    first = pos;
    while (pos < line.len() && !blank(line[pos])) pos++;
    if (pos > first) w = line.substr(first, pos - 1); else w = "";
  endtask

  task automatic read_params();
    int fd, pos, k, n, want, lineno, got;
    string line, w, rest;
    real v;
    for (k = 0; k < NK; k++) cnt[k] = -1;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "lira_model: cannot open the parameter file %s", PARAMS);
    lineno = 0;
    while ($fgets(line, fd)) begin
      lineno++;
      pos = 0;
      word(line, pos, w);
      if (w == "" || w[0] == "#") continue;
      k = key(w);
      if (k < 0) $fatal(1, "lira_model: %s line %0d: unknown key %s", PARAMS, lineno, w);
      if (cnt[k] >= 0) $fatal(1, "lira_model: %s line %0d: key %s given twice", PARAMS, lineno, w);
      word(line, pos, w);
      if ($sscanf(w, "%d%s", n, rest) != 1 || n < 0)
        $fatal(1, "lira_model: %s line %0d: %s: count '%s' is not a whole number", PARAMS, lineno, NAME[k], w);
      want = kind(k) == 0 ? n : 2 * n;
      if (want > MAXV) $fatal(1, "lira_model: %s line %0d: %s: %0d values, at most %0d", PARAMS, lineno, NAME[k], want, MAXV);
      got = 0;
      word(line, pos, w);
      while (w != "") begin
        if ($sscanf(w, "%f%s", v, rest) != 1)
          $fatal(1, "lira_model: %s line %0d: %s: '%s' is not a number", PARAMS, lineno, NAME[k], w);
        if (got < MAXV) val[k][got] = v;
        got++;
        word(line, pos, w);
      end
      if (got != want)
        $fatal(1, "lira_model: %s line %0d: %s: count %0d needs %0d values, the line has %0d", PARAMS, lineno,
               NAME[k], n, want, got);
      cnt[k] = n;
    end
    $fclose(fd);
    for (k = 0; k < NK; k++)
      if (cnt[k] < 0) $fatal(1, "lira_model: %s: no key %s", PARAMS, NAME[k]);
    if (cnt[K_Z0] != 1 || val[K_Z0][0] <= 0) $fatal(1, "lira_model: %s: z0 needs one positive value", PARAMS);
    n = cnt[K_FREQ];
    if (n < 2) $fatal(1, "lira_model: %s: freq_hz needs at least two frequencies", PARAMS);
    for (k = 1; k < n; k++)
      if (val[K_FREQ][k] <= val[K_FREQ][k - 1]) $fatal(1, "lira_model: %s: freq_hz not ascending", PARAMS);
    for (k = 0; k < NK; k++)
      if (kind(k) == 1 && cnt[k] != n)
        $fatal(1, "lira_model: %s: %s has %0d values, freq_hz %0d", PARAMS, NAME[k], cnt[k], n);
    for (k = K_EDGE_ON; k <= K_DELAY_OFF; k++)
      if (cnt[k] > 1 || (cnt[k] == 1 && val[k][0] <= 0))
        $fatal(1, "lira_model: %s: %s needs one positive value, or count 0", PARAMS, NAME[k]);
    if ((cnt[K_EDGE_ON] == 0) != (cnt[K_DELAY_ON] == 0) || (cnt[K_EDGE_OFF] == 0) != (cnt[K_DELAY_OFF] == 0)
        || (cnt[K_EDGE_ON] == 0) != (cnt[K_EDGE_OFF] == 0))
      $fatal(1, "lira_model: %s: edge_on_s, edge_off_s, delay_on_s, delay_off_s are measured together or not at all", PARAMS);
    if (cnt[K_COMP_G] != cnt[K_COMP_A])
      $fatal(1, "lira_model: %s: comp_g has %0d values, comp_a_v %0d", PARAMS, cnt[K_COMP_G], cnt[K_COMP_A]);
    if (cnt[K_COMP_A] == 1) $fatal(1, "lira_model: %s: a compression table needs at least two points", PARAMS);
    if (cnt[K_COMP_A] > 0) begin
      if (val[K_COMP_A][0] != 0.0 || val[K_COMP_G][0] != 1.0 || val[K_COMP_G][1] != 0.0)
        $fatal(1, "lira_model: %s: the compression table must start at comp_a_v 0 with comp_g 1", PARAMS);
      for (k = 1; k < cnt[K_COMP_A]; k++)
        if (val[K_COMP_A][k] <= val[K_COMP_A][k - 1]) $fatal(1, "lira_model: %s: comp_a_v not ascending", PARAMS);
    end
    if (FC < val[K_FREQ][0] || FC > val[K_FREQ][n - 1])
      $fatal(1, "lira_model: FC %g Hz outside %s's freq_hz, %g to %g Hz", FC, PARAMS, val[K_FREQ][0], val[K_FREQ][n - 1]);
  endtask

  // a complex key at FC, linear in frequency (real and imaginary parts)
  function automatic cplx at_fc(input int k);
    int i = 0;
    real t;
    while (i < cnt[K_FREQ] - 2 && FC > val[K_FREQ][i + 1]) i++;
    t = (FC - val[K_FREQ][i]) / (val[K_FREQ][i + 1] - val[K_FREQ][i]);
    return c(val[k][2 * i] + t * (val[k][2 * i + 2] - val[k][2 * i]),
             val[k][2 * i + 1] + t * (val[k][2 * i + 3] - val[k][2 * i + 1]));
  endfunction

  // ---------------------------------------------------------------- the circuit at FC
  cplx z0, z_x_off, z_x_on, z_x_off_tap, z_x_on_tap, z_b_off, z_b_on, z_b_open_off, z_b_open_on;
  cplx z_cc, z_pad_rf, z_pad_x, z_pad_b, z_lb, z_lf, z_gnd;
  cplx S [1:4][1:4];
  bit  compress;                      // a compression table was measured
  bit  edges;                         // edges were measured
  real edge_on, edge_off, delay_on, delay_off;   // ps

  // one port's Gamma in a held state, composed from the block runs
  function automatic cplx gamma_port(input bit on, input bit tap, input bit open);
    cplx zx = on ? (tap ? z_x_on_tap : z_x_on) : (tap ? z_x_off_tap : z_x_off);
    cplx zb = open ? (on ? z_b_open_on : z_b_open_off) : (on ? z_b_on : z_b_off);
    cplx z_X = par(par(zx, z_pad_x), cadd(z_lf, par(z_pad_b, zb)));
    cplx z_s = cadd(z_lb, par(z_pad_rf, cadd(z_cc, z_X)));
    return cdiv(csub(z_s, z0), cadd(z_s, z0));
  endfunction

  // the off state's compression g(A), linear in A over the table; never extrapolated
  function automatic cplx g(input real a);
    int i = 0, n = cnt[K_COMP_A];
    real t;
    if (!compress) return c(1.0, 0.0);
    if (a > val[K_COMP_A][n - 1])
      $fatal(1, "lira_model: incident %g V above the compression table's last %g V", a, val[K_COMP_A][n - 1]);
    while (i < n - 2 && a > val[K_COMP_A][i + 1]) i++;
    t = (a - val[K_COMP_A][i]) / (val[K_COMP_A][i + 1] - val[K_COMP_A][i]);
    return c(val[K_COMP_G][2 * i] + t * (val[K_COMP_G][2 * i + 2] - val[K_COMP_G][2 * i]),
             val[K_COMP_G][2 * i + 1] + t * (val[K_COMP_G][2 * i + 3] - val[K_COMP_G][2 * i + 1]));
  endfunction

  // ---------------------------------------------------------------- state: each side's on-weight
  // side 0 = A, 1 = B. Weight w(t) moves from w0 to w1 over [t0, t0 + T] (ps) along a raised cosine.
  real w0 [0:1], w1 [0:1], t0 [0:1], T [0:1];
  bit  on_now [0:1];
  real a_inc [0:1];                   // incident amplitude at each port, the last solve's
  real t_busy_end;                    // ps: the last edge's end
  bit  loaded;
  event edge_started;
  // 10-90% of 0.5 - 0.5 cos(pi x): x from acos(0.8)/pi to acos(-0.8)/pi
  localparam real PI = 3.14159265358979323846;
  real RISE_FRACTION;

  function automatic real weight(input int s, input real t);
    if (t <= t0[s]) return w0[s];
    if (t >= t0[s] + T[s]) return w1[s];
    return w0[s] + (w1[s] - w0[s]) * (0.5 - 0.5 * $cos(PI * (t - t0[s]) / T[s]));
  endfunction

  // the network: RFOUT and the incident amplitudes for Gamma_A, Gamma_B
  task automatic network(input cplx ga, input cplx gb, input cplx a1, output cplx b4, output real aa, output real ab);
    cplx za = cdiv(cmul(z0, cadd(c(1, 0), ga)), csub(c(1, 0), ga));
    cplx zb = cdiv(cmul(z0, cadd(c(1, 0), gb)), csub(c(1, 0), gb));
    // Z_L - z0 and Z_L + z0, then G_L = (Z_L - z0)(Z_L + z0)^-1
    cplx m11 = csub(cadd(za, z_gnd), z0), m22 = csub(cadd(zb, z_gnd), z0);
    cplx p11 = cadd(cadd(za, z_gnd), z0), p22 = cadd(cadd(zb, z_gnd), z0);
    cplx det = csub(cmul(p11, p22), cmul(z_gnd, z_gnd));
    cplx i11 = cdiv(p22, det), i22 = cdiv(p11, det), i12 = cdiv(csub(c(0, 0), z_gnd), det);
    cplx gl11 = cadd(cmul(m11, i11), cmul(z_gnd, i12)), gl12 = cadd(cmul(m11, i12), cmul(z_gnd, i22));
    cplx gl21 = cadd(cmul(z_gnd, i11), cmul(m22, i12)), gl22 = cadd(cmul(z_gnd, i12), cmul(m22, i22));
    // M = I - S_pp G_L (p = ports 2, 3), solve M b_p = S_p1 a1
    cplx n11 = csub(c(1, 0), cadd(cmul(S[2][2], gl11), cmul(S[2][3], gl21)));
    cplx n12 = csub(c(0, 0), cadd(cmul(S[2][2], gl12), cmul(S[2][3], gl22)));
    cplx n21 = csub(c(0, 0), cadd(cmul(S[3][2], gl11), cmul(S[3][3], gl21)));
    cplx n22 = csub(c(1, 0), cadd(cmul(S[3][2], gl12), cmul(S[3][3], gl22)));
    cplx r2 = cmul(S[2][1], a1), r3 = cmul(S[3][1], a1);
    cplx dn = csub(cmul(n11, n22), cmul(n12, n21));
    cplx b2 = cdiv(csub(cmul(r2, n22), cmul(n12, r3)), dn);
    cplx b3 = cdiv(csub(cmul(n11, r3), cmul(n21, r2)), dn);
    cplx a2 = cadd(cmul(gl11, b2), cmul(gl12, b3));
    cplx a3 = cadd(cmul(gl21, b2), cmul(gl22, b3));
    b4 = cadd(cmul(S[4][1], a1), cadd(cmul(S[4][2], a2), cmul(S[4][3], a3)));
    aa = cabs(b2);
    ab = cabs(b3);
  endtask

  task automatic evaluate();
    cplx a1, b4, g_on, g_off;
    cplx gam [0:1];
    real a_new [0:1];
    real now;
    bit tap [0:1];
    bit open [0:1];
    int pass;
    if (!loaded) return;
    a1 = c(RFIN_RE, RFIN_IM);
    now = $realtime;
    if ((^{ON_A, ON_B, HIZ, TAP_A, TAP_B} === 1'bx)) begin
      if (now > 0) $fatal(1, "lira_model: a control pin is unknown at %0t", $realtime);
      return;                         // time 0: the start state is not set yet
    end
    tap[0] = TAP_A; tap[1] = TAP_B;
    open[0] = HIZ & TAP_A; open[1] = HIZ & TAP_B;
    for (pass = 0; pass < 100; pass++) begin
      for (int s = 0; s < 2; s++) begin
        g_on = gamma_port(1, tap[s], open[s]);
        g_off = cmul(g(a_inc[s]), gamma_port(0, tap[s], open[s]));
        gam[s] = cadd(g_off, cscale(csub(g_on, g_off), weight(s, now)));
      end
      network(gam[0], gam[1], a1, b4, a_new[0], a_new[1]);
      if (!compress || ($abs(a_new[0] - a_inc[0]) <= 1e-9 * (1 + a_new[0])
                        && $abs(a_new[1] - a_inc[1]) <= 1e-9 * (1 + a_new[1]))) begin
        a_inc[0] = a_new[0];
        a_inc[1] = a_new[1];
        RFOUT_RE = re(b4);
        RFOUT_IM = im(b4);
        return;
      end
      a_inc[0] = a_new[0];
      a_inc[1] = a_new[1];
    end
    $fatal(1, "lira_model: the incident amplitudes did not settle in 100 passes at %0t", $realtime);
  endtask

  // an ON pin's change: the edge from the present weight, its 50% point the delay after the change
  task automatic start_edge(input int s, input bit on);
    real now = $realtime;
    real t_edge = on ? edge_on : edge_off;
    real t_delay = on ? delay_on : delay_off;
    if (!edges) $fatal(1, "lira_model: ON_%s changed at %0t, but the parameter file has no measured edge",
                       s ? "B" : "A", $realtime);
    w0[s] = weight(s, now);
    w1[s] = on;
    T[s] = t_edge / RISE_FRACTION;
    if (t_delay < T[s] / 2)
      $fatal(1, "lira_model: delay %g ps is under half the edge's %g ps: its 50%% point can't follow the pin",
             t_delay, T[s]);
    t0[s] = now + t_delay - T[s] / 2;
    if (t0[s] + T[s] > t_busy_end) t_busy_end = t0[s] + T[s];
    if (HIZ === 1'b1 && (s ? TAP_B : TAP_A) === 1'b1) RINGS = RINGS + 1;
    ->edge_started;
  endtask

  assign OPEN_A = HIZ & TAP_A;
  assign OPEN_B = HIZ & TAP_B;

  initial begin
    RINGS = 0;
    RFOUT_RE = 0.0;
    RFOUT_IM = 0.0;
    t_busy_end = 0.0;
    RISE_FRACTION = ($acos(-0.8) - $acos(0.8)) / PI;
    read_params();
    z0 = c(val[K_Z0][0], 0.0);
    z_x_off = at_fc(K_ZX);         z_x_on = at_fc(K_ZX + 1);
    z_x_off_tap = at_fc(K_ZX + 2); z_x_on_tap = at_fc(K_ZX + 3);
    z_b_off = at_fc(K_ZX + 4);     z_b_on = at_fc(K_ZX + 5);
    z_b_open_off = at_fc(K_ZX + 6); z_b_open_on = at_fc(K_ZX + 7);
    z_cc = at_fc(K_ZX + 8);  z_pad_rf = at_fc(K_ZX + 9); z_pad_x = at_fc(K_ZX + 10); z_pad_b = at_fc(K_ZX + 11);
    z_lb = at_fc(K_ZX + 12); z_lf = at_fc(K_ZX + 13);    z_gnd = at_fc(K_ZX + 14);
    for (int i = 1; i <= 4; i++)
      for (int j = 1; j <= 4; j++) S[i][j] = at_fc(K_S11 + 4 * (i - 1) + (j - 1));
    compress = cnt[K_COMP_A] > 0;
    if (!compress) $display("lira_model: %s has no compression table: Gamma_off is linear", PARAMS);
    edges = cnt[K_EDGE_ON] == 1;
    if (edges) begin
      edge_on = val[K_EDGE_ON][0] * 1e12;   edge_off = val[K_EDGE_OFF][0] * 1e12;
      delay_on = val[K_DELAY_ON][0] * 1e12; delay_off = val[K_DELAY_OFF][0] * 1e12;
    end
    for (int s = 0; s < 2; s++) begin
      a_inc[s] = 0.0;
      t0[s] = 0.0;
      T[s] = 1.0;
    end
    loaded = 1;
    take_pins();
  end

  // the pins: at time 0 they set the start state (no edge); later an ON change starts an edge
  task automatic take_pins();
    bit on [0:1];
    if (!loaded) return;
    if ((^{ON_A, ON_B} === 1'bx)) begin
      if ($realtime > 0) $fatal(1, "lira_model: ON_A or ON_B unknown at %0t", $realtime);
      return;
    end
    on[0] = ON_A; on[1] = ON_B;
    for (int s = 0; s < 2; s++)
      if ($realtime == 0) begin
        on_now[s] = on[s];
        w0[s] = on[s];
        w1[s] = on[s];
      end else if (on[s] != on_now[s]) begin
        on_now[s] = on[s];
        start_edge(s, on[s]);
      end
    evaluate();
  endtask

  always @(RFIN_RE, RFIN_IM, ON_A, ON_B, HIZ, TAP_A, TAP_B) take_pins();

  // while an edge is in progress, solve every DT
  initial forever begin
    @(edge_started);
    while ($realtime < t_busy_end) begin
      #(DT * 1e12);
      evaluate();
    end
  end

endmodule
