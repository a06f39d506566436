/* a structural netlist in Yosys's form, for tests/test_seq_spice.py */
(* top = 1 *)
module top(IN, EN, OUT);
  input IN;
  wire IN;
  input EN;
  output OUT;
  wire \n[0] ;
  wire w;
  nand2 _1_ (
    .B(EN),
    .A(IN),
    .Y(\n[0] )
  );
  inv \u$x  (
    .A(w),
    .Y(OUT)
  );
  assign w = \n[0] ;
endmodule
