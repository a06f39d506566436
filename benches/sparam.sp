LIRA sparam: insertion loss and phase of both states, 0.8 to 1.2 GHz, each state held by the driver
* The whole core with the board's lumped hybrid, bonds and feed inductors. RFIN is driven by a 2 V
* source through 50 ohm (1 V incident), so S21 = v(rfout). ON_A = ON_B = 0 (off) or VDDL (on),
* through 50 ohm; HIZ, TAP_A, TAP_B low (normal mode). Figures: il_off_db, il_on_db at 1 GHz and
* phase_err_deg over 0.9 to 1.1 GHz (tools/sparam.py), Re Z(B) at 1 GHz in both states
* (design review O1), and the static states of the gates, which must match the command.
.include benches/board.spice
.include ip/lira_core.spice
.param von=0
Vrf src 0 dc 0 ac 2
Rs src RFIN 50
RL RFOUT 0 50
* current probe into pad BA for Re Z(B), off in the RF runs
Ibp 0 BA dc 0 ac 0
Vdh VDDH_S 0 {vdd}
Vdl VDDL_S 0 {vddl}
Vctl ctl 0 {von*vddl}
Rona ctl ON_A 50
Ronb ctl ON_B 50
Rhiz HIZ 0 50
Rtpa TAP_A 0 50
Rtpb TAP_B 0 50
* tester pins left open (high impedance)
Rfo FORCE 0 10meg
Rsp SENSEP 0 10meg
Rsn SENSEN 0 10meg
Xb RFIN RFOUT RFA RFB LA LB BA BB VDDH_S VDDL_S VDDH VDDL VSS board
Xc RFA RFB LA LB BA BB ON_A ON_B HIZ TAP_A TAP_B FORCE SENSEP SENSEN VDDH VDDL VSS lira_core
.control
set wr_singlescale
set wr_vecnames
* Each state's operating point is tried up to four ways, each judged by the static states: the
* simulator's defaults (Newton, gmin and source stepping, then a transient from zero); a transient
* from zero with the supplies ramped over 200 ns (to 1 us); the same ramped over 500 ns with finer
* steps (to 2 us); the defaults with pivots chosen at pivrel 0.1. Newton from zero lands or fails
* on some mismatch draws and corners by chance (docs/design-notes.md); op_retries counts the tries
* that failed before one held.
set retries = 0
foreach st 0 1
  alterparam von=$st
  set good = 0
  foreach try 1 2 3 4
    if $good = 0
      if $try = 2
        optran 0 0 0 100p 1u 200n
      end
      if $try = 3
        optran 0 0 0 20p 2u 500n
      end
      if $try = 4
        optran 1 1 1 100n 10u 0
        option pivrel=0.1
      end
      reset
      op
      if $st = 0
        echo "off state (try $try): ggA1 $&v(xc.ggA1) ggA2 $&v(xc.ggA2) ggA3 $&v(xc.ggA3) LA $&v(LA) BA $&v(BA) LB $&v(LB)"
        if (v(xc.ggA1) lt 0.8*v(VDDH)) and (v(xc.ggB1) lt 0.8*v(VDDH)) and (v(LA) gt 0.8*v(VDDH)) and (v(LB) gt 0.8*v(VDDH))
          set good = 1
        end
      else
        echo "on state (try $try): ggA1 $&v(xc.ggA1) ggA2 $&v(xc.ggA2) ggA3 $&v(xc.ggA3) LA $&v(LA) BA $&v(BA)"
        if (v(xc.ggA1) gt 0.9*v(VDDH)) and (v(xc.ggB1) gt 0.9*v(VDDH)) and (v(LA) lt 0.1) and (v(LB) lt 0.1)
          set good = 1
        end
      end
      if $good = 0
        let r2 = $retries + 1
        set retries = "$&r2"
      end
    end
  end
  if $good = 1
    * S21 from the RF source, then Re Z(B) at 1 GHz with the RF source off and a 1 A probe into BA;
    * each ac finds its operating point again with the same settings; an ac that did not run leaves
    * the one-point operating point as the current plot, and writes nothing
    ac lin 81 0.8e9 1.2e9
    if length(v(RFOUT)) = 81
      if $st = 0
        wrdata sparam_off.txt v(RFOUT)
      else
        wrdata sparam_on.txt v(RFOUT)
      end
    else
      echo "state $st: ac did not run: no data written"
    end
    alter Vrf ac = 0
    alter Ibp ac = 1
    ac lin 1 1e9 1e9
    if length(frequency) = 1
      let zb = real(v(BA))
      if $st = 0
        echo "rezb_off_ohm = $&zb"
      else
        echo "rezb_on_ohm = $&zb"
      end
    else
      echo "state $st: Re Z(B) ac did not run"
    end
    alter Vrf ac = 2
    alter Ibp ac = 0
  else
    echo "state $st wrong after four tries: no data written"
  end
  optran 1 1 1 100n 10u 0
  option pivrel=1e-3
end
echo "op_retries = $retries"
.endc
.end
