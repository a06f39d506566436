LIRA stack: one lira_stack alone, on, four-wire DC resistance against Re Z of its 1 GHz reflection
* The gate nets GR1..GR3 are held at VDDH (the gates GG1..GG3 settle to it through R_g); the
* substrate and the stack's bottom source are at 0 V. A current source forces 10 mA DC into X
* (the force pin); X and S are the Kelvin points (read as v(X) - v(S), no current in them):
* R_dc = (v(X) - v(S))/10 mA. The same source's 1 A AC is the one-port at X at 1 GHz:
* Z = (v(X) - v(S))/1 A, Gamma = (Z - 50)/(Z + 50). Printed: ron_dc_ohm, ron_ac_ohm (Re Z),
* gamma_mag, and ron_err_pct = 100*|R_dc/Re Z - 1| (row stack_ron).
Vdh VDDH 0 {vdd}
* the logic supply feeds nothing here (the stack has no logic input)
Vdl VDDL 0 {vddl}
Rdl VDDL 0 1meg
Vs Sk 0 0
Iin 0 X dc 10m ac 1
Xs X Sk VDDH VDDH VDDH GG1 GG2 GG3 0 lira_stack
* KLU: with Magic's extraction with resistance (about 50,000 resistors) the default sparse solver took
* 2.5 minutes for the operating point alone at sf_cold on an idle core; KLU gives the same figures to
* six digits in 27 s for the whole run (signoff sim of this deck at sf_cold, both solvers)
.options klu
.control
op
let rdc = (v(X) - v(Sk))/10m
echo "ron_dc_ohm = $&rdc"
set pdc = $curplot
ac lin 1 1e9 1e9
let z = v(X) - v(Sk)
let rac = real(z)
let gm = abs((z - 50)/(z + 50))
let err = 100*abs({$pdc}.rdc/rac - 1)
echo "ron_ac_ohm = $&rac"
echo "gamma_mag = $&gm"
echo "ron_err_pct = $&err"
.endc
.end
