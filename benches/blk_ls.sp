blk_ls: lira_ls block bench (power-up in both supply orders, delay, idle current)
* Three instances in one transient, each with its own supplies:
*   xa: VDDH ramps 0 -> vdd over 0.1-1.1 us, VDDL held at 0 V for 1 us more, then ramps over 2.1-3.1 us
*   xb: VDDL ramps first (0.1-1.1 us), VDDH held at 0 V for 1 us, then ramps over 2.1-3.1 us
*   xc: both supplies steady; IN edges for the delays, then long static spans for the idle current
* IN toggles throughout in xa and xb (70 ns period, so the 10 ns samples fall at all phases),
* driven at the vddl level through 50 ohm with 0.1 ns edges, whether VDDL is up or not.
* Each output is loaded by 0.3 pF (the next stage's first inverter).
.param tr=0.1n
* --- instance a: VDDH first
vha vha 0 pwl(0 0 0.1u 0 1.1u {vdd})
vla vla 0 pwl(0 0 2.1u 0 3.1u {vddl})
vina sina 0 pulse(0 {vddl} 3n {tr} {tr} 34.9n 70n)
rina sina ina 50
xa ina outa outba vla vha 0 lira_ls
cla outa 0 0.3p
clba outba 0 0.3p
* --- instance b: VDDL first
vhb vhb 0 pwl(0 0 2.1u 0 3.1u {vdd})
vlb vlb 0 pwl(0 0 0.1u 0 1.1u {vddl})
vinb sinb 0 pulse(0 {vddl} 3n {tr} {tr} 34.9n 70n)
rinb sinb inb 50
xb inb outb outbb vlb vhb 0 lira_ls
clb outb 0 0.3p
clbb outbb 0 0.3p
* --- instance c: steady supplies; edges at 100, 200, 300, 400 ns; IN low 0.4-1.5 us, high 1.5-3.5 us
vhc vhc 0 {vdd}
vlc vlc 0 {vddl}
vinc sinc 0 pwl(0 0 100n 0 100.1n {vddl} 200n {vddl} 200.1n 0 300n 0 300.1n {vddl} 400n {vddl} 400.1n 0 1.5u 0 1.5001u {vddl})
rinc sinc inc 50
xc inc outc outbc vlc vhc 0 lira_ls
clc outc 0 0.3p
clbc outbc 0 0.3p
.save v(vha) v(vla) v(ina) v(outa) v(outba) v(vhb) v(vlb) v(inb) v(outb) v(outbb) v(inc) v(outc) v(outbc) i(vhc) i(vlc)
.csparam vddc={vdd}
.csparam vddlc={vddl}
.control
tran 0.25n 4u
let hl = vddlc/2
let hh = vddc/2
* delays, 50% to 50%, second rising and second falling edge of xc (300 ns and 400 ns)
meas tran tdr trig v(inc) val=$&hl rise=2 targ v(outc) val=$&hh rise=2
meas tran tdf trig v(inc) val=$&hl fall=2 targ v(outc) val=$&hh fall=2
meas tran tdbr trig v(inc) val=$&hl fall=2 targ v(outbc) val=$&hh rise=2
meas tran tdbf trig v(inc) val=$&hl rise=2 targ v(outbc) val=$&hh fall=2
* idle: average supply currents over static spans, IN low and IN high
meas tran ihlo avg i(vhc) from=1.0u to=1.45u
meas tran illo avg i(vlc) from=1.0u to=1.45u
meas tran ihhi avg i(vhc) from=3.0u to=3.45u
meas tran illi avg i(vlc) from=3.0u to=3.45u
meas tran t25a when v(vha)=2.5 rise=1
meas tran t25b when v(vhb)=2.5 rise=1
* the hold's release in xa: VDDL when OUT first rises (IN toggles every 35 ns: within about 35 mV)
meas tran trel when v(outa)=$&hh rise=1
meas tran vrel find v(vla) at=trel
let idlo = -1e6*(ihlo+illo)
let idhi = -1e6*(ihhi+illi)
let idle = idlo
if idhi > idlo
  let idle = idhi
end
let tdrn = tdr*1e9
let tdfn = tdf*1e9
let tdbrn = tdbr*1e9
let tdbfn = tdbf*1e9
echo "ls_delay_rise_ns = $&tdrn"
echo "ls_delay_fall_ns = $&tdfn"
echo "ls_delay_outb_rise_ns = $&tdbrn"
echo "ls_delay_outb_fall_ns = $&tdbfn"
let a = -1e6*ihlo
echo "ls_idle_vddh_inlow_uA = $&a"
let a = -1e6*illo
echo "ls_idle_vddl_inlow_uA = $&a"
let a = -1e6*ihhi
echo "ls_idle_vddh_inhigh_uA = $&a"
let a = -1e6*illi
echo "ls_idle_vddl_inhigh_uA = $&a"
echo "ls_idle_uA = $&idle"
echo "ls_release_vddl_v = $&vrel"
* wrong states: samples every 10 ns from VDDH passing 2.5 V, on a uniform 0.25 ns grid
let ka = floor(t25a/0.25n)
let kb = floor(t25b/0.25n)
set ka = "$&ka"
set kb = "$&kb"
set vl = "$&vddlc"
linearize v(vha) v(vla) v(ina) v(outa) v(outba) v(vhb) v(vlb) v(inb) v(outb) v(outbb)
let lag = 4
let vl = $vl
let nwa = 0
let nwb = 0
let nsa = 0
let nsb = 0
let nhold = 0
* xa: VDDL absent (below 0.5 V): OUT low and OUTB high; VDDL from 0.5 V to 0.9*vddl: safe or
* commanded state; VDDL up (0.9*vddl and above): commanded state. A sample within 1 ns after an IN
* edge (lag, 4 grid steps) is excused: the delay budget.
let k = $ka
while k lt length(time)
  let vh = v(vha)[k]
  let o = v(outa)[k]
  let ob = v(outba)[k]
  let osafe = (o lt 0.1*vh) and (ob gt 0.9*vh)
  let d0 = v(ina)[k] gt vl/2
  let d1 = v(ina)[k-lag] gt vl/2
  let ofol = ((d0 eq 1) and (o gt 0.9*vh) and (ob lt 0.1*vh)) or ((d0 eq 0) and (o lt 0.1*vh) and (ob gt 0.9*vh)) or (d0 ne d1)
  let vlk = v(vla)[k]
  let ok = osafe
  if vlk ge 0.5
    let ok = osafe or ofol
  end
  if vlk ge 0.9*vl
    let ok = ofol
  end
  if vlk lt 0.5
    let nhold = nhold + 1
  end
  if ok eq 0
    let nwa = nwa + 1
  end
  let nsa = nsa + 1
  let k = k + 40
end
* xb: VDDL is up before VDDH passes 2.5 V: commanded state at every sample
let k = $kb
while k lt length(time)
  let vh = v(vhb)[k]
  let o = v(outb)[k]
  let ob = v(outbb)[k]
  let d0 = v(inb)[k] gt vl/2
  let d1 = v(inb)[k-lag] gt vl/2
  let ok = ((d0 eq 1) and (o gt 0.9*vh) and (ob lt 0.1*vh)) or ((d0 eq 0) and (o lt 0.1*vh) and (ob gt 0.9*vh)) or (d0 ne d1)
  if ok eq 0
    let nwb = nwb + 1
  end
  let nsb = nsb + 1
  let k = k + 40
end
let nw = nwa + nwb
echo "ls_samples_a = $&nsa"
echo "ls_samples_a_vddl_absent = $&nhold"
echo "ls_samples_b = $&nsb"
echo "ls_wrong_states_a = $&nwa"
echo "ls_wrong_states_b = $&nwb"
echo "ls_wrong_states = $&nw"
.endc
.end
