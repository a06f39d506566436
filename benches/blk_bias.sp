blk_bias: lira_bias block bench (25 MHz switching into Lf and a stack model; R_out, Re Z(B), open-state leakage)
* xm: ON toggles at 25 MHz (period 40 ns, first edge at 5 ns); B drives Lf (11 nH, series R = w*L/30 at
*     1 GHz = 2.304 ohm) to X; X has 2.4 pF to GND and a stack switch model (X to GND) that follows ON:
*     a conductance rising linearly with its control above a 0.7 V threshold, like a MOS in triode, to
*     1/1.2 ohm (lira_stack's Ron) at VDDH, and 1/180 kohm off (the stack's R_ds chain). Not one hv
*     NMOS: a single device takes all of VDDH as Vds, where the kit's PSP charges have a pole (drain
*     transcapacitance to +-4 nF at Vgs 1.45 V, Vds 3.08 V, ss 125 C) that stopped the run at ss_hot.
* Every cell starts Newton at its commanded state (bst below: nodesets on its driven nodes).
* xu: as xm with nothing on B (the cell's own power: Cb, gates, predriver).
* Static instances, inputs held: xr1 ON = 0 (B driven to VDDH), xr0 ON = 1 (B driven to GND),
*     xrh ON = 0 with HIZ = 1 and TAP = 0 (the stack not under test: must stay driven), and the open
*     state (HIZ = TAP = 1) with B held at 0 V, VDDH, -0.5 V and VDDH + 0.5 V.
* Every input is driven through 50 ohm from a {vdd}-level source with 0.1 ns edges.
.param tp=40n tr=0.1n
.param rlf={2*3.14159265*1e9*11e-9/30}
.param ron_sw=1.2 roff_sw=180k vt_sw=0.7
.param ksw={0.05/(ron_sw*(vdd - vt_sw))}
* lira_bias started at its commanded state: st_on = ON, st_open = 1 for HIZ = TAP = 1 (then ON = 0).
* The NAND stacks' inner nodes (x1 to x5) are left to Newton: in some states they are held by leakage only.
.subckt bst on onb hz hzb tp tpb b vh st_on=0 st_open=0
x on onb hz hzb tp tpb b vh 0 lira_bias
.nodeset v(x.openb)={vdd*(1-st_open)} v(x.pn)={vdd*max(st_on,st_open)} v(x.p1)={vdd*(1-max(st_on,st_open))}
.nodeset v(x.pg)={vdd*max(st_on,st_open)} v(x.pgl)={vdd*(1-max(st_on,st_open))} v(x.pgh)={vdd*max(st_on,st_open)}
.nodeset v(x.nn)={vdd*(1-st_on*(1-st_open))} v(x.n1)={vdd*st_on*(1-st_open)} v(x.n2)={vdd*(1-st_on*(1-st_open))}
.nodeset v(x.ng)={vdd*st_on*(1-st_open)} v(x.s3)={vdd*(1-st_on*(1-st_open))} v(x.s4)={vdd*st_on*(1-st_open)}
.nodeset v(x.ngl)={vdd*(1-st_on*(1-st_open))}
.ends bst
* --- switching instance
vhm vhm 0 {vdd}
von son 0 pulse(0 {vdd} 5n {tr} {tr} {tp/2-tr} {tp})
vonb sonb 0 pulse({vdd} 0 5n {tr} {tr} {tp/2-tr} {tp})
ron son on 50
ronb sonb onb 50
rhz 0 hz 50
rhzb vhm hzb 50
rtp 0 tpm 50
rtpb vhm tpmb 50
xm on onb hz hzb tpm tpmb b vhm bst st_on=0
lf b lfm 11n
rlf lfm x {rlf}
cx x 0 2.4p
vsw gsw 0 pulse(0 {vdd} 5n {tr} {tr} {tp/2-tr} {tp})
bsw x 0 i = v(x)*({1/roff_sw} + {ksw}*ln(1 + exp((v(gsw) - {vt_sw})/0.05)))
* the same switching with B unloaded (Cb alone): the cell's own share of the power
vhu vhu 0 {vdd}
xu on onb hz hzb tpm tpmb bu vhu bst st_on=0
* --- static instances on their own supply
vhs vhs 0 {vdd}
r1a 0 r1on 50
r1b vhs r1onb 50
r1c 0 r1hz 50
r1d vhs r1hzb 50
r1e 0 r1tp 50
r1f vhs r1tpb 50
xr1 r1on r1onb r1hz r1hzb r1tp r1tpb br1 vhs bst st_on=0
ir1 0 br1 dc 0 ac 1
r0a vhs r0on 50
r0b 0 r0onb 50
r0c 0 r0hz 50
r0d vhs r0hzb 50
r0e 0 r0tp 50
r0f vhs r0tpb 50
xr0 r0on r0onb r0hz r0hzb r0tp r0tpb br0 vhs bst st_on=1
ir0 0 br0 dc 0 ac 1
rha 0 rhon 50
rhb vhs rhonb 50
rhc vhs rhhz 50
rhd 0 rhhzb 50
rhe 0 rhtp 50
rhf vhs rhtpb 50
xrh rhon rhonb rhhz rhhzb rhtp rhtpb brh vhs bst st_on=0
irh 0 brh dc 0 ac 1
* open state: ON = 0, HIZ = TAP = 1, B held by a source
.subckt opn b vh
ra 0 on 50
rb vh onb 50
rc vh hz 50
rd 0 hzb 50
re vh tp 50
rf 0 tpb 50
x on onb hz hzb tp tpb b vh bst st_open=1
.ends opn
vz0 bz0 0 0
xz0 bz0 vhs opn
vzh bzh 0 {vdd}
xzh bzh vhs opn
vzn bzn 0 -0.5
xzn bzn vhs opn
vzp bzp 0 {vdd+0.5}
xzp bzp vhs opn
.save v(b) v(x) v(on) v(bu) i(vhm) i(vhu) i(vz0) i(vzh) i(vzn) i(vzp) v(br1) v(br0) v(brh)
* gear: with lira_bias's NMOS made faster (design review R10), the trapezoidal rule stopped on a
* time step at the first edges (tt at 126 ns, ff_hot at 6 ns, "trouble with node vzp#branch": the open
* instances' forward-biased output junctions); modulate, the same cell, runs without it
.options method=gear
.csparam vddc={vdd}
.control
tran 0.05n 205n
let hh = vddc/2
let h10 = 0.1*vddc
let h90 = 0.9*vddc
* power over four whole periods, 45 ns to 205 ns
meas tran ivh avg i(vhm) from=45.05n to=205.05n
meas tran ivu avg i(vhu) from=45.05n to=205.05n
meas tran bmin min v(b)
meas tran ton when v(on)=$&hh rise=2
meas tran toff when v(on)=$&hh fall=2
meas tran tbf when v(b)=$&hh fall=2
meas tran tbr when v(b)=$&hh rise=2
meas tran tbf10 when v(b)=$&h90 fall=2
meas tran tbf90 when v(b)=$&h10 fall=2
meas tran tbr10 when v(b)=$&h10 rise=2
meas tran tbr90 when v(b)=$&h90 rise=2
meas tran bmax max v(b)
meas tran iz0 avg i(vz0) from=180n to=205n
meas tran izh avg i(vzh) from=180n to=205n
meas tran izn avg i(vzn) from=180n to=205n
meas tran izp avg i(vzp) from=180n to=205n
meas tran vr1 avg v(br1) from=180n to=205n
meas tran vr0 avg v(br0) from=180n to=205n
meas tran vrh avg v(brh) from=180n to=205n
let pmw = -1e3*ivh*vddc
let lz0 = 1e6*abs(iz0)
let lzh = 1e6*abs(izh)
let lz = lz0
if lzh gt lz0
  let lz = lzh
end
let lzn = 1e6*izn
let lzp = 1e6*izp
let pmu = -1e3*ivu*vddc
let dbf = 1e9*(tbf-ton)
let dbr = 1e9*(tbr-toff)
let trf = 1e9*(tbf90-tbf10)
let trr = 1e9*(tbr90-tbr10)
echo "bias_power_mw = $&pmw"
echo "bias_power_unloaded_mw = $&pmu"
echo "bias_b_delay_fall_ns = $&dbf"
echo "bias_b_delay_rise_ns = $&dbr"
echo "bias_b_fall_10_90_ns = $&trf"
echo "bias_b_rise_10_90_ns = $&trr"
echo "bias_b_min_v = $&bmin"
echo "bias_b_max_v = $&bmax"
echo "bias_hiz_leak_ua = $&lz"
echo "bias_hiz_leak_b0_ua = $&lz0"
echo "bias_hiz_leak_bvddh_ua = $&lzh"
echo "bias_hiz_i_bneg05_ua = $&lzn"
echo "bias_hiz_i_bvddh05_ua = $&lzp"
echo "bias_static_b_off_v = $&vr1"
echo "bias_static_b_on_v = $&vr0"
echo "bias_static_b_hizonly_v = $&vrh"
* R_out: B's impedance at 1 kHz (Cb is 3 Mohm there), each driven state
ac lin 1 1e3 1e3
let rpu = real(v(br1))
let rpd = real(v(br0))
let rhz = real(v(brh))
set rpu = "$&rpu"
set rpd = "$&rpd"
echo "bias_rout_pu_ohm = $&rpu"
echo "bias_rout_pd_ohm = $&rpd"
echo "bias_rout_hizonly_ohm = $&rhz"
* capacitance seen at B (Cb and the output devices' own), from the driven state at 10 MHz:
* Z = R || 1/(jwC), so C = Im(1/Z)/w
ac lin 1 10e6 10e6
let y = 1/v(br1)
let cbp = 1e12*imag(y)/(2*3.14159265*10e6)
set cbp = "$&cbp"
echo "bias_cb_pf = $&cbp"
ac lin 1 1e9 1e9
let z1 = real(v(br1))
let z0 = real(v(br0))
let zb = z1
if z0 gt z1
  let zb = z0
end
echo "bias_rez_b_off_ohm = $&z1"
echo "bias_rez_b_on_ohm = $&z0"
echo "bias_rez_b_ohm = $&zb"
let rmax = $rpu
if $rpd gt $rpu
  let rmax = $rpd
end
let rlim = 0.25*sqrt(11e-9/($cbp*1e-12))
let rcns = rmax*$cbp*1e-3
echo "bias_ring_limit_ohm = $&rlim"
echo "bias_rout_cb_ns = $&rcns"
.endc
.end
