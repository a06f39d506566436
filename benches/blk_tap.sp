* blk_tap: block bench of lira_tap, the four-wire test-access switch (one stack's tap)
* Five instances, each in one state, so that every figure comes from one plain analysis:
*   xo0  off, FORCE at 0       X driven by Vx (DC sweep, 1 GHz .ac, RF transient)
*   xov  off, FORCE at {vdd}   X follows Vx through an ideal buffer (bench side)
*   xr   on, 10 mA forced into FORCE, X held near 0 V by 1.3 ohm to S (the on stack)
*   xp   on, FORCE at {vdd} through 50 ohm, X loaded by 100 kohm (the leakage-test pass)
* Control inputs come through 50 ohm from {vdd}-level sources; FORCE and SENSEP/SENSEN
* see the tester: 50 ohm source for FORCE, 1 Gohm sense inputs.
* rshunt (1 pA/V to ground at every node) gives the trackers' weakly driven nodes a DC path
* for the solver at -40 C, where the devices' own leakage is in the fA range; at X it adds
* at most 7 pA to a 1 uA figure.
.option rshunt=1e12
Vdd VDDH 0 {vdd}
Vref vref 0 {vdd}
* ---- off instances
Ven0 en0s 0 0
Ren0 en0s en0 50
Venb0 enb0s 0 {vdd}
Renb0 enb0s enb0 50
Vx x0 0 dc {vdd} ac 1 sin({vdd} 2.5 1e9)
Vs0 s0 0 0
Vf0 f0s 0 0
Rf0 f0s f0 50
Rsp0 sp0 0 1e9
Rsn0 sn0 0 1e9
xo0 x0 s0 f0 sp0 sn0 en0 enb0 VDDH 0 lira_tap
Exv xv 0 x0 0 1
Vfv fvs 0 {vdd}
Rfv fvs fv 50
Rspv spv 0 1e9
Rsnv snv 0 1e9
Venv envs 0 0
Renv envs env 50
Venbv enbvs 0 {vdd}
Renbv enbvs enbv 50
xov xv s0 fv spv snv env enbv VDDH 0 lira_tap
* ---- on instances
Ven1 en1s 0 {vdd}
Ren1 en1s en1 50
Venb1 enb1s 0 0
Renb1 enb1s enb1 50
Vsr sr 0 0
Rxr xr sr 1.3
Ifr 0 fr dc 10m
Ispr 0 spr dc 10u
Isnr 0 snr dc 10u
xr xr sr fr spr snr en1 enb1 VDDH 0 lira_tap
Vsp sp 0 0
Rlp xp 0 100k
Vfp fps 0 {vdd}
Rfp fps fp 50
Rspp spp 0 1e9
Rsnp snp 0 1e9
xp xp sp fp spp snp en1 enb1 VDDH 0 lira_tap
.save v(x0) v(vref) v(xr) v(fr) v(spr) v(snr) v(sr) v(xp) i(vx) i(exv)
.control
* ---- on state: force path, sense paths, pass of VDDH
op
let tap_r_force_ohm = (v(fr) - v(xr)) / 10e-3
let rsp = (v(spr) - v(xr)) / 10e-6
let rsn = (v(snr) - v(sr)) / 10e-6
let tap_r_sense_ohm = rsp + (rsn - rsp)*(rsn gt rsp)
let tap_pass_err_v = v(vref) - v(xp)
let xtop = v(vref) + 3.6
set xt = "$&xtop"
print tap_r_force_ohm tap_r_sense_ohm tap_pass_err_v
echo "tap_r_sensep_ohm = $&rsp"
echo "tap_r_sensen_ohm = $&rsn"
* ---- off state: capacitance and shunt resistance at X, 1 GHz, X at vdd
ac lin 1 1e9 1e9
let y = -i(vx)
let tap_cx_off_pf = imag(y) / (2*pi*1e9) * 1e12
let tap_rshunt_off_kohm = 1 / real(y) / 1e3
print tap_cx_off_pf tap_rshunt_off_kohm
* ---- off state: DC sweep of X from -0.5 V to vdd + 3.6 V, FORCE at 0 (xo0) and at vdd (xov);
* tap_leak_xpos_ua is the same over X >= 0 V alone (below 0 V the n+ junctions at X conduct)
dc Vx -0.5 $xt 0.02
let ilk = abs(i(vx))
let ilkv = abs(i(exv))
let a = vecmax(ilk)
let b = vecmax(ilkv)
let tap_leak_off_ua = (a + (b - a)*(b gt a)) * 1e6
let tap_leak_force0_ua = a * 1e6
let tap_leak_forcevdd_ua = b * 1e6
let ilkp = (ilk + (ilkv - ilk)*(ilkv gt ilk)) * (v(x0) ge 0)
let tap_leak_xpos_ua = vecmax(ilkp) * 1e6
print tap_leak_off_ua tap_leak_force0_ua tap_leak_forcevdd_ua tap_leak_xpos_ua
* ---- off state: 5 ns of X = vdd + 2.5 V sin(2 pi 1 GHz t); largest |Vgs|, |Vgd|, |Vds| of every
* tap device (both off instances, so FORCE at 0 and at vdd); tap_stress_xside_v over the X-side
* stage and its gate and well trackers alone (the devices that carry the RF)
save all
tran 2p 5n
let st = 0
let sx = 0
let m = vecmax(abs(v(x0)-v(xo0.gn1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1f)-v(xo0.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(x0)-v(xo0.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(x0)-v(xo0.gp1)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(xo0.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(x0)-v(xo0.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.a1f)-v(xo0.gn2f)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.gn2f)-v(f0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.a1f)-v(f0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.a1f)-v(xo0.gp2f)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.gp2f)-v(f0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.a1f)-v(f0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(x0)-v(xo0.gn1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1s)-v(xo0.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(x0)-v(xo0.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(x0)-v(xo0.gp1)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(xo0.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(x0)-v(xo0.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.a1s)-v(xo0.gn2s)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.gn2s)-v(sp0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.a1s)-v(sp0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.a1s)-v(xo0.gp2s)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.gp2s)-v(sp0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.a1s)-v(sp0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(s0)-v(xo0.gsn)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.gsn)-v(sn0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(s0)-v(sn0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.gn1f)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(x0)-v(xo0.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1f)-v(xo0.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1s)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(x0)-v(xo0.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1s)-v(xo0.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1f)-v(xo0.gp1)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(xo0.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1f)-v(xo0.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1f)-v(en0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(en0)-v(xo0.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1f)-v(xo0.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mdf)-v(xo0.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mdf)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mdf)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mdf)-v(xo0.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mdf)-v(xo0.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mdf)-v(xo0.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1s)-v(xo0.gp1)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(xo0.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1s)-v(xo0.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1s)-v(en0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(en0)-v(xo0.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1s)-v(xo0.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mds)-v(xo0.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mds)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mds)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mds)-v(xo0.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mds)-v(xo0.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mds)-v(xo0.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1f)-v(enb0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(enb0)-v(vddh)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.gn1f)-v(vddh)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.gn1s)-v(enb0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(enb0)-v(vddh)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.gn1s)-v(vddh)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.wx)-v(vddh)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(vddh)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.wx)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.wx)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(x0)-v(vddh)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.wx)-v(vddh)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(vddh)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(vddh)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(x0)-v(enb0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(enb0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mp)-v(xo0.mp)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mp)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.mp)-v(x0)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(xo0.gn1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gn1f)-v(xo0.mp)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(xo0.mp)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(vddh)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(vddh)-v(xo0.pdm)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.gp1)-v(xo0.pdm)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xo0.pdm)-v(en0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(en0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.pdm)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.vb)-v(en0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(en0)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xo0.vb)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xv)-v(xov.gn1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1f)-v(xov.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xv)-v(xov.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xv)-v(xov.gp1)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(xov.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xv)-v(xov.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.a1f)-v(xov.gn2f)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.gn2f)-v(fv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.a1f)-v(fv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.a1f)-v(xov.gp2f)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.gp2f)-v(fv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.a1f)-v(fv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xv)-v(xov.gn1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1s)-v(xov.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xv)-v(xov.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xv)-v(xov.gp1)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(xov.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xv)-v(xov.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.a1s)-v(xov.gn2s)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.gn2s)-v(spv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.a1s)-v(spv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.a1s)-v(xov.gp2s)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.gp2s)-v(spv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.a1s)-v(spv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(s0)-v(xov.gsn)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.gsn)-v(snv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(s0)-v(snv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.gn1f)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xv)-v(xov.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1f)-v(xov.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1s)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xv)-v(xov.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1s)-v(xov.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1f)-v(xov.gp1)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(xov.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1f)-v(xov.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1f)-v(env)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(env)-v(xov.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1f)-v(xov.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mdf)-v(xov.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mdf)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mdf)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mdf)-v(xov.mdf)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mdf)-v(xov.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mdf)-v(xov.a1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1s)-v(xov.gp1)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(xov.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1s)-v(xov.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1s)-v(env)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(env)-v(xov.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1s)-v(xov.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mds)-v(xov.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mds)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mds)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mds)-v(xov.mds)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mds)-v(xov.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mds)-v(xov.a1s)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1f)-v(enbv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(enbv)-v(vddh)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.gn1f)-v(vddh)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.gn1s)-v(enbv)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(enbv)-v(vddh)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.gn1s)-v(vddh)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.wx)-v(vddh)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(vddh)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.wx)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.wx)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xv)-v(vddh)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.wx)-v(vddh)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(vddh)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(vddh)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xv)-v(enbv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(enbv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mp)-v(xov.mp)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mp)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.mp)-v(xv)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(xov.gn1f)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gn1f)-v(xov.mp)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(xov.mp)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(vddh)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(vddh)-v(xov.pdm)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.gp1)-v(xov.pdm)))
let st = st + (m - st)*(m gt st)
let sx = sx + (m - sx)*(m gt sx)
let m = vecmax(abs(v(xov.pdm)-v(env)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(env)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.pdm)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.vb)-v(env)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(env)))
let st = st + (m - st)*(m gt st)
let m = vecmax(abs(v(xov.vb)))
let st = st + (m - st)*(m gt st)
let tap_stress_v = st
let tap_stress_xside_v = sx
print tap_stress_v tap_stress_xside_v
.endc
.end
