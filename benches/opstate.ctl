*ng_script
* (the first line makes ngspice read this file as a script, not a circuit)
* LIRA: the operating point of a whole-circuit bench, found by one path (sourced by sparam and ron).
* The deck includes benches/opstate.spice, whose nodesets start every node of lira_core at its
* commanded state; before sourcing this file the caller sets that state with alterparam op_on
* (0: stacks off, 1: on) and `set want = 0` or `1`. Newton then starts from the commanded state,
* and each .ac that follows solves its operating point again from the same nodesets. This file
* checks that the state held and sets op_good (1 or 0); it prints the gates and X of both stacks.
* The core is the instance xc, or the one the caller names with `set opcore = xl.xc` (the top cell
* lira's core, benches/opstate_lira.spice). ngspice's `if` joins its words before parsing, so a vector
* name before an operator is written in parentheses.
.control
if $?opcore = 0
  set opcore = xc
end
reset
op
let op_ga = v({$opcore}.gga1)
let op_gb = v({$opcore}.ggb1)
echo "operating point (want $want): ggA1 $&op_ga ggB1 $&op_gb LA $&v(la) LB $&v(lb) VDDH $&v(vddh)"
set op_good = 0
if $want = 1
  if ((op_ga) gt 0.9*v(vddh)) and ((op_gb) gt 0.9*v(vddh)) and (v(la) lt 0.1) and (v(lb) lt 0.1)
    set op_good = 1
  end
else
  if ((op_ga) lt 0.8*v(vddh)) and ((op_gb) lt 0.8*v(vddh)) and (v(la) gt 0.8*v(vddh)) and (v(lb) gt 0.8*v(vddh))
    set op_good = 1
  end
end
.endc
.end
