*ng_script
* (the first line makes ngspice read this file as a script, not a circuit)
* LIRA: pad B against the chip's own rails in the last transient (sourced by modulate after each
* run; design review R10, P9). Instant by instant, max(v(VSS) - v(B), v(B) - v(VDDH)) over pads BA
* and BB, where VSS and VDDH are lira_core's pins (after the bonds), not the bench's sources; its
* largest over the run is max over time of each difference, taken one by one. The caller sets
* `set bex = -1e9` and `set vdhx = -1e9` before the first run; this file keeps in bex the worst
* excursion and in vdhx the on-chip VDDH's highest (v(VDDH) - v(VSS)) over every run so far.
.control
let bx_run = vecmax(v(VSS) - v(BA))
let bx_k = vecmax(v(BA) - v(VDDH))
if bx_k gt bx_run
  let bx_run = bx_k
end
let bx_k = vecmax(v(VSS) - v(BB))
if bx_k gt bx_run
  let bx_run = bx_k
end
let bx_k = vecmax(v(BB) - v(VDDH))
if bx_k gt bx_run
  let bx_run = bx_k
end
let bx_all = $bex
if bx_run gt bx_all
  let bx_all = bx_run
end
set bex = "$&bx_all"
let bx_k = vecmax(v(VDDH) - v(VSS))
let bx_all = $vdhx
if bx_k gt bx_all
  let bx_all = bx_k
end
set vdhx = "$&bx_all"
echo "pad B beyond the rails in this run: $&bx_run V"
.endc
.end
