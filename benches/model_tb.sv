// model_tb: lira_model's S21 at 21 carriers, 0.9 to 1.1 GHz in 10 MHz steps, both stacks held off
// (state 0) and on (state 1) from time 0 (no edge), normal mode (HIZ, TAP low), 1 V incident.
// Writes OUT: a header, then "state freq_hz re im" of RFOUT (S21 = RFOUT / 1 V). Run by tools/model.py.
// The parameter file comes as the macro LIRA_MODEL_PARAMS (iverilog -DLIRA_MODEL_PARAMS=\"FILE\"):
// Icarus 13 takes only a literal for a string-typed parameter of an instance, never a parameter's name.
`timescale 1ps/1fs
`ifndef LIRA_MODEL_PARAMS
  `define LIRA_MODEL_PARAMS "lira_model.par"
`endif
module model_tb #(parameter OUT = "model_s21.txt");
  real a_re = 1.0, a_im = 0.0;
  int fd;

  for (genvar st = 0; st < 2; st++) begin : state
    for (genvar k = 0; k < 21; k++) begin : carrier
      localparam real F = 0.9e9 + k * 10e6;
      real o_re, o_im;
      logic open_a, open_b;
      int rings;
      lira_model #(.PARAMS(`LIRA_MODEL_PARAMS), .FC(F)) u (
        .RFIN_RE(a_re), .RFIN_IM(a_im), .RFOUT_RE(o_re), .RFOUT_IM(o_im),
        .ON_A(st[0]), .ON_B(st[0]), .HIZ(1'b0), .TAP_A(1'b0), .TAP_B(1'b0),
        .OPEN_A(open_a), .OPEN_B(open_b), .RINGS(rings));
      initial begin
        #10;
        if (rings != 0 || open_a !== 1'b0 || open_b !== 1'b0) $fatal(1, "model_tb: pad B open or rings in normal mode");
        $fwrite(fd, "%0d %.6f %.15e %.15e\n", st, F, o_re, o_im);
      end
    end
  end

  initial begin
    fd = $fopen(OUT, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", OUT);
    $fwrite(fd, "state freq_hz re im\n");
    #20;
    $fclose(fd);
    $finish;
  end
endmodule
