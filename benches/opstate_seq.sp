LIRA opstate_seq: the sequencer's state in normal mode after reset, from which benches/opstate_lira.spice is made
* Run by `make opstate` at tt (signoff sim signoff/lira.toml opstate_seq --corner tt); no row reads it.
* lira_seq alone (build/seq/lira_seq.spice, make seq) on VDDL with its inputs through 50 ohm and each
* output loaded as in lira (a lira_ls input, about 66 fF, and 20 fF of wire). A flop's state has no
* DC solution of its own, so a transient sets it from power-up: every supply and input at 0 V at
* t = 0 (the operating point Newton finds from zero at once), VDDL ramped over 5 ns with RST_N low
* (RST_N = VDDL times a command, which releases at 15 ns: every flop reset); CHIP then clocks three
* rising edges (20, 40, 60 ns), which take the reset release through its two flops; TEST and STEP
* stay low (normal mode). Run 1 ends
* with CHIP low (op_on = 0), run 2 with CHIP high (op_on = 1); each writes every node over its last
* nanosecond (opstate_seq_S.txt), whose last line tools/opstate.py --seq reads as that state.
.include build/seq/lira_seq.spice
.param op_on=0
.csparam tend=100n
Vdl VDDL 0 PWL(0 0 5n {vddl})
Vch cchip 0 PWL(0 0 20n 0 20.1n {vddl} 30n {vddl} 30.1n 0 40n 0 40.1n {vddl} 50n {vddl} 50.1n 0
+ 60n 0 60.1n {vddl} 70n {vddl} 70.1n {op_on*vddl})
Vrc rcmd 0 PWL(0 0 15n 0 15.1n 1)
Brs crst 0 V = v(rcmd)*v(VDDL)
Rch cchip chip 50
Rte 0 test 50
Rst 0 step 50
Rrs crst rst_n 50
cw_ch chip 0 0.13p
cw_te test 0 0.13p
cw_st step 0 0.13p
cw_rs rst_n 0 0.13p
Xs chip test step rst_n on_a on_b hiz tap_a tap_b VDDL 0 lira_seq
Cona on_a 0 86f
Conb on_b 0 86f
Chiz hiz 0 86f
Ctpa tap_a 0 86f
Ctpb tap_b 0 86f
.control
set wr_singlescale
set wr_vecnames
foreach st 0 1
  alterparam op_on=$st
  reset
  * the step is capped at 0.1 ns (ngspice's default cap is a fiftieth of the saved span, 20 ps here)
  tran 0.1n $&tend 99n 0.1n
  wrdata opstate_seq_{$st}.txt all
  let ona = v(on_a)[length(v(on_a)) - 1]
  let rs2 = v(xs.rst_s2)[length(v(on_a)) - 1]
  echo "seq_on_a_{$st}_v = $&ona"
  echo "seq_rst_s2_{$st}_v = $&rs2"
end
.endc
.end
