LIRA blk_drv: gate driver with its stack: gate edges and the off-level taps under continuous alternating chips
* lira_ls -> lira_drv -> lira_stack, the stack's X held at VDDH through 1 kohm with 2 pF as in the
* off state (the block bench has no bias network to take X to 0 V when on). CHIP alternates at 100 Mchip/s (50 MHz, the most edges a code can have) for
* 2 us after 200 ns of rest. Prints: the 10-90% time of each device gate on the first edges
* (gate_rise_ns: worst of the three gates, to the 90% crossing after which the gate stays up: gates
* 1 and 2 can pass 90% and dip back when X falls; gate_fall_ns: gate 3, the full swing to VSS; gates 1
* and 2, which ride with their channel as X rises after the off-edge, are printed as their height
* above their taps 5 ns after the edge), and each tap's mean shift over the
* last 200 ns against its level at rest (tap1_shift_v, tap2_shift_v; second review, case 3), and
* the driver's own supply power at rest, between edges (drv_rest_mw), and over the last 200 ns
* (drv_run_mw).
* The operating point starts from the commanded state (CHIP low: off), as the core's does
* (benches/opstate_side_a.spice, made by make opstate from the core's).
.include benches/opstate_side_a.spice
.param op_on=0
.param rate=100e6
.csparam vddv={vdd}
.csparam tph={1/rate}
Vdh VDDH 0 {vdd}
Vdl VDDL 0 {vddl}
Vin chip 0 PULSE(0 {vddl} 200n 0.1n 0.1n {1/rate-0.1n} {2/rate})
Rin chip IN 50
XL IN on onb VDDL VDDH 0 lira_ls
* the driver's own supply, through an ammeter
Vmd VDDH VDDHD 0
Xd on onb gr1 gr2 gr3 gg1 gg2 gg3 VDDHD 0 lira_drv
Xs X 0 gr1 gr2 gr3 gg1 gg2 gg3 0 lira_stack
Rx VDDH X 1k
Cx X 0 2p
.save v(gg1) v(gg2) v(gg3) v(xd.t1) v(xd.t2) v(on) i(Vmd)
.control
tran 10p 1u 0 20p
meas tran t1_rest avg v(xd.t1) from=100n to=195n
meas tran t2_rest avg v(xd.t2) from=100n to=195n
meas tran t1_run avg v(xd.t1) from=0.8u to=1u
meas tran t2_run avg v(xd.t2) from=0.8u to=1u
let d1 = t1_run - t1_rest
let d2 = t2_run - t2_rest
echo "tap1_shift_v = $&d1"
echo "tap2_shift_v = $&d2"
meas tran id_rest avg i(Vmd) from=100n to=195n
meas tran id_run avg i(Vmd) from=0.8u to=1u
let pr = id_rest*vddv*1e3
let pn = id_run*vddv*1e3
echo "drv_rest_mw = $&pr"
echo "drv_run_mw = $&pn"
* first rising edge of the gates (at 200 ns) and first falling edge (at 210 ns), between the
* off level at rest and VDDH
let tf = 200e-9 + tph - 2e-9
let lo1 = t1_rest
let lo2 = t2_rest
let a1 = lo1 + 0.1*(vddv-lo1)
let b1 = lo1 + 0.9*(vddv-lo1)
let a2 = lo2 + 0.1*(vddv-lo2)
let b2 = lo2 + 0.9*(vddv-lo2)
let a3 = 0.1*vddv
let b3 = 0.9*vddv
meas tran r1a when v(gg1)=$&a1 rise=1 from=195n
meas tran r1b when v(gg1)=$&b1 rise=last from=195n to=$&tf
meas tran r2a when v(gg2)=$&a2 rise=1 from=195n
meas tran r2b when v(gg2)=$&b2 rise=last from=195n to=$&tf
meas tran r3a when v(gg3)=$&a3 rise=1 from=195n
meas tran r3b when v(gg3)=$&b3 rise=last from=195n to=$&tf
meas tran f3a when v(gg3)=$&b3 fall=1 from=$&tf
meas tran f3b when v(gg3)=$&a3 fall=1 from=$&tf
let gr = max(max(r1b-r1a, r2b-r2a), r3b-r3a)*1e9
let gf = (f3b-f3a)*1e9
let t3 = tf + 5e-9
meas tran g1at3 find v(gg1) at=$&t3
meas tran g2at3 find v(gg2) at=$&t3
meas tran t1at3 find v(xd.t1) at=$&t3
meas tran t2at3 find v(xd.t2) at=$&t3
let g1o = g1at3 - t1at3
let g2o = g2at3 - t2at3
echo "gate1_above_tap_5ns_v = $&g1o"
echo "gate2_above_tap_5ns_v = $&g2o"
echo "gate_rise_ns = $&gr"
echo "gate_fall_ns = $&gf"
let hv = vddv/2
meas tran ondel when v(on)=$&hv rise=1 from=195n
let dly = (ondel - 200.05e-9)*1e9
echo "ls_to_on_ns = $&dly"
.endc
.end
