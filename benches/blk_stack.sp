LIRA blk_stack: one stack with its driver and tap, off and on, small-signal at 1 GHz
* lira_ls -> lira_drv -> lira_stack, with lira_tap (off) at X, as in the core. X is biased at VDDH
* through an ideal 1 H choke and 1 kohm (bench side) and driven with 1 V AC through 1 F; 0 V sources between
* the blocks measure each part's current. Off (CHIP low), printed (design review O1, O2, B1, B3):
*  stack_shunt_kohm  1/Re(Y) into the stack's X port, gate branches and R_ds included
*  gates_shunt_kohm  the share of that lost in the gate branches (the stack's R_g and the driver's
*                    output devices), as an equivalent shunt at X: |V_X|^2 / Re(sum V_GG I*)
*  tap_shunt_kohm    1/Re(Y) into the tap's X port
*  cx_off_pf         Im(Y)/omega of stack and tap together
* On (CHIP high): ron_ac_ohm, Re Z of the stack at 1 GHz, and ron_dc_ohm from a 10 mA DC step.
.param chipv=0
.csparam vddv={vdd}
Vdh VDDH 0 {vdd}
Vdl VDDL 0 {vddl}
Vin chip 0 {chipv*vddl}
Rin chip IN 50
XL IN on onb VDDL VDDH 0 lira_ls
Xd on onb gr1d gr2d gr3d gg1d gg2d gg3d VDDH 0 lira_drv
Vr1 gr1d gr1 0
Vr2 gr2d gr2 0
Vr3 gr3d gr3 0
Vg1 gg1d gg1 0
Vg2 gg2d gg2 0
Vg3 gg3d gg3 0
Vsx xs X 0
Xs xs 0 gr1 gr2 gr3 gg1 gg2 gg3 0 lira_stack
Vtx xt X 0
Xt xt 0 f sp sn ten tenb VDDH 0 lira_tap
Rf f 0 10meg
Rsp sp 0 10meg
Rsn sn 0 10meg
Vten ten0 0 0
Rten ten0 ten 50
Vtenb tenb0 0 {vdd}
Rtenb tenb0 tenb 50
* bias: off at VDDH through the choke; on, the stack holds X near 0 V and the choke's DC source
* is set to 0 V by the run
Vb xb 0 {vdd*(1 - chipv)}
Lch xb xl 1
Rch xl X 1k
Vac xa 0 dc 0 ac 1
Cac xa X 1
Idc 0 X dc 0
.control
* ---- off
op
echo "off: X $&v(X) gg1 $&v(gg1) gg2 $&v(gg2) gg3 $&v(gg3)"
ac lin 1 1e9 1e9
let ys = -i(Vsx)/v(X)
let yt = -i(Vtx)/v(X)
let pg = -real(v(gg1)*conj(i(Vr1) + i(Vg1)) + v(gg2)*conj(i(Vr2) + i(Vg2)) + v(gg3)*conj(i(Vr3) + i(Vg3)))
let rs = 1e-3/real(ys)
let rt = 1e-3/real(yt)
let rg = 1e-3*abs(v(X))^2/pg
let cx = imag(ys + yt)/(2*pi*1e9)*1e12
echo "stack_shunt_kohm = $&rs"
echo "gates_shunt_kohm = $&rg"
echo "tap_shunt_kohm = $&rt"
echo "cx_off_pf = $&cx"
* ---- on
alterparam chipv=1
reset
op
echo "on: X $&v(X) gg1 $&v(gg1)"
let x0 = v(X)
set px = $curplot
ac lin 1 1e9 1e9
let zs = -v(X)/i(Vsx)
let ron = real(zs)
echo "ron_ac_ohm = $&ron"
alter Idc dc = 10m
op
let ron_dc = (v(X) - {$px}.x0)/10m
echo "ron_dc_ohm = $&ron_dc"
.endc
.end
