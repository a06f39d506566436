*ng_script
* (the first line makes ngspice read this file as a script, not a circuit)
* LIRA: whether the last transient reached its end (sourced by modulate and startup). The caller sets
* the vector tran_end (s) in the transient's plot; this file sets tran_short to 1 if the run stopped
* more than 1 ps before it, else 0. A run that stopped short gives no figure, never a partial one.
.control
let tran_last = vecmax(time)
let tran_short = tran_last lt (tran_end - 1e-12)
if tran_short
  echo "transient stopped at $&tran_last s of $&tran_end s: no figures"
end
.endc
.end
