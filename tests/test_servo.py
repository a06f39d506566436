"""servo: the splice of lira_drv's copy, the loop gain by double injection and its margins."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import servo
import wrdata
from conftest import ROOT
from wrdata import MeasureError

# A driver with lira_drv's ports and both tap loops, as the schematic writes them
DRV = """* a cell before
.subckt other A B
R1 A B 1k
.ends other
.subckt lira_drv IN INB GR1 GR2 GR3 GG1 GG2 GG3 VDDH VSS xds=-1 mg=0.3
XMs1 T1 S1 VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XCc1 T1 S1 cap_cmim w=30u l=30u m=4
XRf1 T1 F1 VSS rppd w=1u l=24u b=0
XCf1 F1 VSS cap_cmim w=16u l=16u
XMia1 M1 F1 O1 VDDH sg13_hv_pmos w=4u l=1u
XMib1 S1 R1 O1 VDDH sg13_hv_pmos w=4u l=1u
XMs2 T2 S2 VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XRf2 T2 F2 VSS rppd w=1u l=24u b=0
XMia2 M2 F2 O2 VDDH
+ sg13_hv_pmos w=4u l=1u
XMib2 S2 R2 O2 VDDH sg13_hv_pmos w=4u l=1u
.ends lira_drv
"""


def copy_lines(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_splice_opens_each_gate_once():
    lines = copy_lines(servo.splice(DRV))
    assert lines[0] == ".subckt lira_drv_servo IN INB GR1 GR2 GR3 GG1 GG2 GG3 VDDH VSS F1 G1 T1 F2 G2 T2 xds=-1 mg=0.3"
    assert lines[-1] == ".ends lira_drv_servo"
    assert lines[5].startswith("XMia1 M1 G1 O1 VDDH sg13_hv_pmos w=4u l=1u")
    assert lines[9].startswith("XMia2 M2 G2 O2 VDDH sg13_hv_pmos w=4u l=1u")  # continuation joined
    # nothing else changed: the filters still end on Fk, the other input on Rk, no other cell copied
    body = "\n".join(lines)
    assert body.count(" G1 ") == 2 and body.count(" G2 ") == 2  # the header and the gate
    assert "XRf1 T1 F1 VSS" in body and "XCf1 F1 VSS" in body and "XMib1 S1 R1 O1" in body
    assert "other" not in body and len(lines) == 12


def test_splice_of_the_ip():
    with open(os.path.join(ROOT, "ip", "lira_drv.spice")) as handle:
        copy = servo.splice(handle.read())
    gates = [line.split() for line in copy.splitlines() if line.split()[:1] and line.split()[0] in ("XMia1", "XMia2")]
    assert [g[2] for g in gates] == ["G1", "G2"]
    mos = [line.split() for line in copy.splitlines() if "sg13_hv_" in line and line[:1] == "X"]
    assert not any(words[2] in ("F1", "F2") for words in mos)  # no gate left on the filtered taps


@pytest.mark.parametrize("broken, message", [
    (lambda t: t.replace("XMia1 M1 F1 O1", "XMia1 M1 F1x O1"), "0 lines with a MOS gate on F1"),
    (lambda t: t.replace("XMia1 M1 F1 O1 VDDH sg13_hv_pmos w=4u l=1u\n",
                         "XMia1 M1 F1 O1 VDDH sg13_hv_pmos w=4u l=1u\nXMic1 M1 F1 O1 VDDH sg13_hv_pmos w=4u l=1u\n"),
     "2 lines with a MOS gate on F1"),
    (lambda t: t.replace("XMia2 M2 F2 O2 VDDH\n+", "XMia2 M2 F2x O2 VDDH\n+"), "0 lines with a MOS gate on F2"),
    (lambda t: t.replace("XMs1 T1 S1", "XMs1 T1 S1b"), "0 lines with an NMOS gate on S1"),
    (lambda t: t.replace("XMs2 T2 S2", "XMs2 T3 S2"), "drains T3, not T2"),
    (lambda t: t.replace("XMia1 M1 F1 O1 VDDH sg13_hv_pmos", "XMia1 M1 F1 O1 VSS sg13_hv_nmos"), "not the PMOS"),
    (lambda t: t.replace(".subckt lira_drv", ".subckt lira_drw"), "0 '.subckt lira_drv' lines"),
    (lambda t: t + t[t.index(".subckt lira_drv"):], "2 '.subckt lira_drv' lines"),
    (lambda t: t.replace("GG3 VDDH VSS xds", "GG3 VSS VDDH xds"), "expected IN INB"),
    (lambda t: t.replace(".ends lira_drv\n", ""), "no .ends"),
    (lambda t: "", "0 '.subckt lira_drv' lines"),
])
def test_splice_fails_unless_each_match_is_one_line(broken, message):
    with pytest.raises(MeasureError, match=message):
        servo.splice(broken(DRV))


def test_middlebrook_known_answer():
    # a loop whose return side is E = -A v_b behind Zo and whose gate side is Zin: T = A Zin/(Zin + Zo)
    a, zin, zo = 50.0 * np.exp(-0.7j), 3e3 - 2e3j, 800 + 300j
    tv = a + zo / zin                # -v_a / v_b with the voltage injected
    ti = (a + 1) * zin / zo          # -i_return / i_gate with the current injected
    assert servo.middlebrook(tv, ti) == pytest.approx(a * zin / (zin + zo), rel=1e-12)
    # an ideal break (Zo = 0) reads the forward gain itself
    assert servo.middlebrook(a, 1e15) == pytest.approx(a, rel=1e-9)
    # the ratios from the probe's own quantities, with i(Vi) flowing from the gate into the return side
    assert servo.voltage_ratio(-2.0, 0.5) == pytest.approx(4.0)
    assert servo.current_ratio(0.75) == pytest.approx(3.0)
    assert servo.current_ratio(0.75 * 2, 2.0) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        servo.voltage_ratio([1.0, 2.0], [0.5, 0.0])
    with pytest.raises(MeasureError):
        servo.current_ratio([1.0])


def sweep(n=200):
    return np.logspace(0, 10, 10 * n + 1)


def poles(freq, gain, *p):
    s = 2j * np.pi * freq
    t = gain * np.ones_like(s)
    for pole in p:
        t = t / (1 + s / (2 * np.pi * pole))
    return t


def test_margins_two_poles():
    a, p1, p2 = 1000.0, 1e3, 1e6
    # |T| = 1: (1 + x/p1^2)(1 + x/p2^2) = a^2 for x = f^2
    x = max(np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a ** 2]).real)
    fc = math.sqrt(x)
    pm = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    m = servo.margins(sweep(), poles(sweep(), a, p1, p2))
    assert m["ugf_hz"] == pytest.approx(fc, rel=2e-3)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert pm == pytest.approx(51.9, abs=0.1)  # about 786 kHz, where p2 takes 38 deg
    assert m["gm_db"] is None  # two poles never reach -180 deg
    assert m["top_db"] == pytest.approx(-20 * math.log10(abs(poles(np.array([1e10]), a, p1, p2)[0])))


def test_margins_three_poles_gain_margin():
    # (1 + s/p)^-3: -180 deg at f = p sqrt(3), where |T| = a / 8; |T| = 1 at p sqrt(a^(2/3) - 1)
    a, p = 4.0, 1e6
    m = servo.margins(sweep(), poles(sweep(), a, p, p, p))
    assert m["gm_db"] == pytest.approx(20 * math.log10(8 / a), abs=0.01)
    assert m["gm_hz"] == pytest.approx(p * math.sqrt(3), rel=2e-3)
    fc = p * math.sqrt(a ** (2 / 3) - 1)
    assert m["ugf_hz"] == pytest.approx(fc, rel=2e-3)
    assert m["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(fc / p)), abs=0.05)
    # unstable: more gain, a negative margin on both
    m = servo.margins(sweep(), poles(sweep(), 20.0, p, p, p))
    assert m["pm_deg"] < 0 and m["gm_db"] == pytest.approx(20 * math.log10(8 / 20), abs=0.01)


@pytest.mark.parametrize("worst_at", [2, 3])
def test_margins_least_of_several_crossings(worst_at):
    # |T| crosses 0 dB three times (down near 10^4.6, up near 10^5.5, down near 10^6.25 Hz), with a
    # flat phase at each: margins 80, then 20 and 60 deg, or 60 and 20
    freq = np.logspace(0, 9, 9001)
    x = np.log10(freq)
    mag = np.interp(x, [0, 3, 5, 6, 7, 9], [40, 40, -10, 10, -30, -60])
    second, third = (-160, -120) if worst_at == 2 else (-120, -160)
    phase = np.interp(x, [0, 3, 4.4, 4.8, 5.3, 5.7, 6.0, 6.5, 9],
                      [0, -10, -100, -100, second, second, third, third, -170])
    t = 10 ** (mag / 20) * np.exp(1j * np.radians(phase))
    m = servo.margins(freq, t)
    assert m["pm_deg"] == pytest.approx(20.0, abs=1e-6)
    fc = 10 ** (5 + 10 / 20) if worst_at == 2 else 10 ** (6 + 10 / 40)
    assert m["ugf_hz"] == pytest.approx(fc, rel=1e-3)


def test_margins_refuse_what_is_not_a_regulating_loop():
    t = poles(sweep(), 1000.0, 1e3, 1e6)
    with pytest.raises(MeasureError, match="not near 0"):
        servo.margins(sweep(), -t)  # positive feedback, or a probe of the wrong sign
    with pytest.raises(MeasureError, match="no loop gain"):
        servo.margins(sweep(), poles(sweep(), 0.5, 1e3))
    with pytest.raises(MeasureError, match="never falls to 1"):
        servo.margins(sweep(), poles(sweep(), 1e6, 1e-3) * 0 + 10)
    with pytest.raises(MeasureError, match="rising"):
        servo.margins(sweep()[::-1], t[::-1])
    with pytest.raises(MeasureError, match="not finite"):
        servo.margins(sweep(), np.where(sweep() > 1e5, np.nan, t))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_either_order(order):
    cases = [((1, "idle"), {"pm_deg": 61.0}), ((2, "edges"), {"pm_deg": 48.5}), ((2, "idle"), {"pm_deg": 70.0})]
    if order:
        cases = cases[::-1]
    assert servo.worst(dict(cases))[0] == (2, "edges")
    with pytest.raises(MeasureError):
        servo.worst({})


def test_off_half_charge():
    # 2 mA into the stack (on half), then -3 mA out of it for 1 ns of the off half: 3 pC returned
    time = np.array([0, 1e-9, 4.999e-9, 5e-9, 6e-9, 6.001e-9, 10e-9, 10.001e-9, 15e-9, 15.001e-9, 16e-9, 16.001e-9, 20e-9])
    cur = np.array([2e-3, 2e-3, 2e-3, -3e-3, -3e-3, 0, 0, 2e-3, 2e-3, -1.5e-3, -1.5e-3, 0, 0])
    q = servo.off_half_charge(time, cur, [5e-9, 15e-9], 5e-9)
    assert q == pytest.approx([3e-12, 1.5e-12], rel=2e-3)
    # windows on the on halves read the charge drawn from VDDH, with the other sign
    assert servo.off_half_charge(time, cur, [0.0], 5e-9)[0] == pytest.approx(-10e-12, rel=1e-3)
    with pytest.raises(MeasureError, match="outside the run"):
        servo.off_half_charge(time, cur, [17e-9], 5e-9)


def test_nodesets_from_the_commanded_state():
    text = "\n".join([".nodeset v(xc.xdra.t1)={0.5329*vdd+0.0002}", ".nodeset v(xc.xdra.f1)={0.53*vdd}",
                      ".nodeset v(xc.xdra.t2)={0.2*vdd}", ".nodeset v(xc.xdra.f2)={0.2*vdd}",
                      ".nodeset v(xc.xdra.s1)={0.66}", ".nodeset v(xc.xdra.s2)={0.67}",
                      ".nodeset v(xc.gra1)={0.53*vdd+op_on*(0.47*vdd)}", ".nodeset v(xc.gga1)={0.53*vdd}",
                      ".nodeset v(xc.xdrb.t1)={9}", ".nodeset v(xc.xsta.n1)={0.83*vdd}", ".nodeset v(la)={vdd}"])
    out = servo.nodesets(text)
    assert out[0] == ".param op_on=0"
    assert ".nodeset v(t1)={0.5329*vdd+0.0002}" in out and ".nodeset v(g1)={0.53*vdd}" in out
    assert ".nodeset v(xd.s1)={0.66}" in out and ".nodeset v(gr1d)={0.53*vdd+op_on*(0.47*vdd)}" in out
    assert ".nodeset v(xs.n1)={0.83*vdd}" in out and ".nodeset v(x)={vdd}" in out
    assert not any("{9}" in line for line in out)  # driver B is not this bench's
    with pytest.raises(MeasureError, match="no commanded state for t1"):
        servo.nodesets(text.replace("xdra.t1", "xdrb.t1"))


# A loop of known gain through the probe, simulated by ngspice (no kit): the return side is
# -1000 v(b) through a 1 kohm / 1 nF pole behind Ro; the gate side is 10 kohm || 10 pF.
LOOP = """servo probe check
{probe}
Rin b 0 10k
Cin b 0 10p
E1 n1 0 b 0 -1000
R1 n1 n2 1k
C1 n2 0 1n
Ro n2 a 2k
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_probe_in_ngspice_known_loop(tmp_path):
    deck = LOOP.format(probe="\n".join(servo.probe(1, a="a", b="b")),
                       control="\n".join(servo.ac_control(1, "known", sweep="dec 50 1k 1g", a="a", b="b")))
    servo.run_ngspice(str(tmp_path), "known", deck, ["known_1_v.txt", "known_1_i.txt"])
    freq, t = servo.read_loop(str(tmp_path), "known", 1, a="a", b="b")
    s = 2j * np.pi * freq
    zin = 1 / (1 / 10e3 + s * 10e-12)
    zo = 2e3 + 1e3 / (1 + s * 1e-6)
    expected = 1000 / (1 + s * 1e-6) * zin / (zin + zo)
    assert np.allclose(t, expected, rtol=1e-5)
    assert abs(t[0]) == pytest.approx(1000 * 10 / 13, rel=1e-4)  # Zo 3 kohm, Zin 10 kohm at DC
    # the voltage-injected ratio alone carries the loading's error (Tv = A + Zo/Zin), which the
    # current-injected run removes
    dv = wrdata.read(tmp_path / "known_1_v.txt")
    tv = servo.voltage_ratio(dv.complex("v(a)"), dv.complex("v(b)"))
    assert np.allclose(tv, 1000 / (1 + s * 1e-6) + zo / zin, rtol=1e-5)


def test_ngspice_failure_is_an_error(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")
    with pytest.raises(MeasureError):
        servo.run_ngspice(str(tmp_path), "bad", "bad deck\nR1 a 0 1k\nX1 a nosuch\n.control\nop\n.endc\n.end\n", [])
    with pytest.raises(MeasureError, match="wrote no"):
        servo.run_ngspice(str(tmp_path), "none", "no output\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n",
                          ["none.txt"])


def test_command_needs_its_environment():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join("tools", "servo.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "SIGNOFF_" in done.stderr and done.stdout == ""


def test_mean_over_known_answer_and_window():
    t = np.linspace(0, 4e-9, 4001)
    v = 1.0 + np.sin(2 * np.pi * t / 1e-9)        # whole periods: mean 1
    assert abs(servo.mean_over(t, v, 1e-9, 3e-9) - 1.0) < 1e-6
    ramp = t / 1e-9                               # ramp: mean of 1 to 3 is 2, not 1 or 4
    assert abs(servo.mean_over(t, ramp, 1e-9, 3e-9) - 2.0) < 1e-6
    with pytest.raises(servo.MeasureError):
        servo.mean_over(t, v, 3e-9, 5e-9)
    with pytest.raises(servo.MeasureError):
        servo.mean_over(t, v, 3e-9, 1e-9)


def test_run_ngspice_log_with_gmin_stepping_is_a_second_path():
    with pytest.raises(servo.MeasureError, match="second path"):
        servo.one_path("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "x.sp")
    servo.one_path("Doing analysis at TEMP = 27\n", "x.sp")
