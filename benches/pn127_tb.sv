// pn127_tb: lira_model under a 127-chip PN code, for the PN spectrum (tools/pn127.py).
// The code: a 7-bit Fibonacci LFSR, feedback polynomial x^7 + x^6 + 1 (c[n] = c[n-6] xor c[n-7]),
// seed 1111111 (its first seven chips are ones), at 100 Mchip/s on ON_A = ON_B, normal mode
// (HIZ = TAP_A = TAP_B = 0). The carrier: 10 dBm into RFIN (1 V incident, peak), the model at 1 GHz.
// RFOUT is sampled SPC times a chip, mid-sample, for PERIODS code periods; each sample is written to
// +out=FILE as "n t_s on re im". The parameter file comes as the macro LIRA_MODEL_PARAMS (as in
// model_tb.sv: Icarus 13 takes only a literal for a string parameter of an instance).
`timescale 1ps/1fs
`ifndef LIRA_MODEL_PARAMS
  `define LIRA_MODEL_PARAMS "lira_model.par"
`endif
module pn127_tb #(
  parameter int  PERIODS = 5,        // code periods run (the first is left out of the spectrum)
  parameter int  SPC     = 16,       // samples a chip
  parameter real CHIP    = 10000.0,  // ps: 100 Mchip/s
  parameter real DT_PS   = CHIP / SPC / 2   // ps: the model's solve step during an edge (below)
);
  localparam int  LEN = 127;
  localparam real DTS = CHIP / SPC;  // ps between samples

  logic [6:0] lfsr = 7'b1111111;     // the next seven chips, the oldest in bit 6
  logic chip;
  real  rfin_re = 1.0, rfin_im = 0.0;
  real  rfout_re, rfout_im;
  logic open_a, open_b;
  int   rings;

  // DT: the model solves every DT from an ON change, and every change falls on a chip boundary, so with
  // DT half a sample every sample instant (mid-sample) is a solve; the model's value depends on the
  // time alone (the edge's weight, the incident amplitude's fixed point), so the samples are those of
  // any finer DT (DT_PS 12.5 gave the same samples within 1e-14 V over a code period, tt parameters),
  // at a thirtieth of the solves of the model's 10 ps (a 127-chip period in vvp took about 2.5 minutes
  // with 10 ps). Each sample is taken 1 fs after its instant, after that solve.
  lira_model #(.PARAMS(`LIRA_MODEL_PARAMS), .FC(1.0e9), .DT(DT_PS * 1e-12)) u (
    .RFIN_RE(rfin_re), .RFIN_IM(rfin_im), .RFOUT_RE(rfout_re), .RFOUT_IM(rfout_im),
    .ON_A(chip), .ON_B(chip), .HIZ(1'b0), .TAP_A(1'b0), .TAP_B(1'b0),
    .OPEN_A(open_a), .OPEN_B(open_b), .RINGS(rings));

  string out;
  int fd, n;

  initial begin
    chip = lfsr[6];                  // the first chip from time 0: the model's start state
    if (!$value$plusargs("out=%s", out)) $fatal(1, "pn127_tb: no +out=FILE");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "pn127_tb: cannot write %s", out);
    $fwrite(fd, "n t_s on re im\n");
    n = 0;
    for (int k = 0; k < PERIODS * LEN; k++) begin
      chip = lfsr[6];
      lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
      #(DTS / 2 + 0.001);
      for (int m = 0; m < SPC; m++) begin
        $fwrite(fd, "%0d %.9e %0d %.12e %.12e\n", n, $realtime * 1e-12, chip, rfout_re, rfout_im);
        n++;
        if (m < SPC - 1) #(DTS);
      end
      #(DTS / 2 - 0.001);
    end
    if (rings != 0 || open_a !== 1'b0 || open_b !== 1'b0)
      $fatal(1, "pn127_tb: pad B open or rings in normal mode (OPEN %b %b, RINGS %0d)", open_a, open_b, rings);
    $fclose(fd);
    $finish;
  end
endmodule
