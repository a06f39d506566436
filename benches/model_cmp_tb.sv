// model_cmp_tb: lira_model's compression curve and its edges as the whole-circuit benches read them
// (tools/model_cmp.py), from the parameter file LIRA_MODEL_PARAMS (a macro, as in model_tb.sv).
//  u_comp: both stacks off, normal mode; the wave incident on RFIN is the available power of p1db's
//          plan, P0 to P1 dBm in 1 dB steps (a matched source's incident wave: sqrt(2 * 50 ohm * P));
//          writes +comp=FILE: "p_dbm a_re a_im b_re b_im" (incident at RFIN, RFOUT) once a step.
//  u_edge: modulate's code 0001001101011110 at 100 Mchip/s from 20 ns on ON_A = ON_B, normal mode,
//          10 dBm into RFIN (1 V incident); RFOUT every 10 ps (the model's own solve step; every
//          change falls on a multiple of it, so each sample, 1 fs after its instant, is a solve)
//          from 0 to 20 ns + 16 chips + 5 ns; writes +edge=FILE: "t_s re im".
`timescale 1ps/1fs
`ifndef LIRA_MODEL_PARAMS
  `define LIRA_MODEL_PARAMS "lira_model.par"
`endif
module model_cmp_tb #(
  parameter int  P0 = 0,           // dBm
  parameter int  P1 = 22,          // dBm
  parameter real CHIP = 10000.0,   // ps
  parameter real T0 = 20000.0,     // ps: the first chip's start
  parameter real STEP = 10.0       // ps: RFOUT's sampling and the model's solve step
);
  localparam logic [15:0] CODE = 16'b0001001101011110;  // first chip in bit 15

  real c_re = 0.0, c_im = 0.0, c_ore, c_oim;
  real e_re = 1.0, e_im = 0.0, e_ore, e_oim;
  logic chip = 1'b0;
  logic oa1, ob1, oa2, ob2;
  int   r1, r2;

  lira_model #(.PARAMS(`LIRA_MODEL_PARAMS), .FC(1.0e9)) u_comp (
    .RFIN_RE(c_re), .RFIN_IM(c_im), .RFOUT_RE(c_ore), .RFOUT_IM(c_oim),
    .ON_A(1'b0), .ON_B(1'b0), .HIZ(1'b0), .TAP_A(1'b0), .TAP_B(1'b0),
    .OPEN_A(oa1), .OPEN_B(ob1), .RINGS(r1));
  lira_model #(.PARAMS(`LIRA_MODEL_PARAMS), .FC(1.0e9), .DT(STEP * 1e-12)) u_edge (
    .RFIN_RE(e_re), .RFIN_IM(e_im), .RFOUT_RE(e_ore), .RFOUT_IM(e_oim),
    .ON_A(chip), .ON_B(chip), .HIZ(1'b0), .TAP_A(1'b0), .TAP_B(1'b0),
    .OPEN_A(oa2), .OPEN_B(ob2), .RINGS(r2));

  string comp_file, edge_file;
  int fc, fe;
  bit comp_done = 0, edge_done = 0;

  // the compression steps: each a new incident wave, RFOUT once the model has solved it
  initial begin
    if (!$value$plusargs("comp=%s", comp_file)) $fatal(1, "model_cmp_tb: no +comp=FILE");
    fc = $fopen(comp_file, "w");
    if (fc == 0) $fatal(1, "model_cmp_tb: cannot write %s", comp_file);
    $fwrite(fc, "p_dbm a_re a_im b_re b_im\n");
    for (int p = P0; p <= P1; p++) begin
      c_re = $sqrt(2.0 * 50.0 * 1e-3 * (10.0 ** (p / 10.0)));
      #100;
      $fwrite(fc, "%0d %.12e %.12e %.12e %.12e\n", p, c_re, c_im, c_ore, c_oim);
    end
    $fclose(fc);
    comp_done = 1;
  end

  // the code on ON and RFOUT sampled
  initial begin
    if (!$value$plusargs("edge=%s", edge_file)) $fatal(1, "model_cmp_tb: no +edge=FILE");
    fe = $fopen(edge_file, "w");
    if (fe == 0) $fatal(1, "model_cmp_tb: cannot write %s", edge_file);
    $fwrite(fe, "t_s re im\n");
    fork
      for (int k = 0; k < 16; k++) begin
        #((k == 0 ? T0 : CHIP));
        chip = CODE[15 - k];
      end
      begin
        #0.001;
        for (int n = 0; n <= int'((T0 + 16 * CHIP + 5000.0) / STEP); n++) begin
          $fwrite(fe, "%.9e %.12e %.12e\n", ($realtime - 0.001) * 1e-12, e_ore, e_oim);
          #(STEP);
        end
      end
    join
    $fclose(fe);
    edge_done = 1;
  end

  initial begin
    wait (comp_done && edge_done);
    if (r1 != 0 || r2 != 0 || oa1 !== 1'b0 || ob1 !== 1'b0 || oa2 !== 1'b0 || ob2 !== 1'b0)
      $fatal(1, "model_cmp_tb: pad B open or rings in normal mode");
    $finish;
  end
endmodule
