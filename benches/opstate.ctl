*ng_script
* (the first line makes ngspice read this file as a script, not a circuit)
* LIRA: the operating point of a whole-circuit bench, found by one path (sourced by sparam and ron).
* The deck includes benches/opstate.spice, whose nodesets start every node of lira_core at its
* commanded state; before sourcing this file the caller sets that state with alterparam op_on
* (0: stacks off, 1: on) and `set want = 0` or `1`. Newton then starts from the commanded state,
* and each .ac that follows solves its operating point again from the same nodesets. This file
* checks that the state held and sets op_good (1 or 0); it prints the gates and X of both stacks.
.control
reset
op
echo "operating point (want $want): ggA1 $&v(xc.gga1) ggB1 $&v(xc.ggb1) LA $&v(la) LB $&v(lb) VDDH $&v(vddh)"
set op_good = 0
if $want = 1
  if (v(xc.gga1) gt 0.9*v(vddh)) and (v(xc.ggb1) gt 0.9*v(vddh)) and (v(la) lt 0.1) and (v(lb) lt 0.1)
    set op_good = 1
  end
else
  if (v(xc.gga1) lt 0.8*v(vddh)) and (v(xc.ggb1) lt 0.8*v(vddh)) and (v(la) gt 0.8*v(vddh)) and (v(lb) gt 0.8*v(vddh))
    set op_good = 1
  end
end
.endc
.end
