# =============================================================================
# test_vco_bench.py        vco bench measures on a known oscillator
# =============================================================================
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "vco.spice"

T_INITIAL = "4n"
T_STEP  = "6n"
T_BAND  = "8n"
T_HOLD  = "280n"
SAG     = 0.1 * 1.2 / 400.1          # V, stand-in load through the 0.1 ohm source
HOLD    = 0.479 * (1.2 - SAG)


# -----------------------------------------------------------------------------
# Stand-in cells
# -----------------------------------------------------------------------------
# The oscillator runs at f = 7.0 - 0.16 code + (VCTRL - 0.35) GHz, plus kp
# GHz/V on its own VDD, plus a settling offset of s_low MHz at 0.35 V to
# s_high MHz at 0.80 V that ends at t_settle. Band 0 is timed from 4 to
# 28 ns and has the offset, and the bands stepped in after it do not. The tank swings amp a side until t_fail and a fifth of that after.
# The buffer swings ck_swing of VDD either side of mid-supply, at twice the
# tank rate with ck_double.

STUBS = """
.param vdd=1.2
.option method=trap

.subckt vco TP TN VCTRL B0 B1 B2 IBVCO VDD VSS
bcode code VSS v = (v(B0) > 0.6 ? 1 : 0) + (v(B1) > 0.6 ? 2 : 0) + (v(B2) > 0.6 ? 4 : 0)
boff  off  VSS v = {s_low} + ({s_high} - {s_low})*(v(VCTRL) - 0.35)/0.45
bfreq freq VSS v = 7.0 - 0.16*v(code) + (v(VCTRL) - 0.35) + {kp}*(v(VDD) - {vdd})
+                  + 1e-3*v(off)*(time < {t_settle} ? 1 : 0)
bph   VSS  ph  i = (time > 0 ? 1e9*v(freq) : 0)
cph   ph   VSS 1
rph   ph   VSS 1e15
bamp  swing VSS v = {amp}*(time < {t_fail} ? 1 : 0.2)
btp   TP   VSS v = 0.6 + v(swing)*sin(2*pi*v(ph))
btn   TN   VSS v = 0.6 - v(swing)*sin(2*pi*v(ph))
rload VDD  VSS 400
rbias IBVCO VSS 10k
.ends

.subckt coil A B VSS
r1 A B 1k
.ends

.subckt bias EN IBCP IBAMP IBVCO IBBUF VDD VSS
r1 VDD IBVCO 20k
r2 VDD EN 1meg
.ends

.subckt vcobuf INP INN CK CKB VDD VSS
bsq  sq  VSS v = {ck_double} > 0.5 ? 4*(0.6 - v(INP))*(v(INN) - 0.6) - 2*{amp}*{amp} : v(INP) - v(INN)
bck  CK  VSS v = v(VDD)*(0.5 + {ck_swing}*tanh(30*v(sq)))
bckb CKB VSS v = v(VDD)*(0.5 - {ck_swing}*tanh(30*v(sq)))
rload VDD VSS 1.2k
.ends

.subckt tspc_div2 CK Q VDD VSS
r1 CK Q 1meg
.ends

.subckt sg13_lv_pmos d g s b w=1u l=1u
r1 d s 1meg
.ends

.subckt sg13_lv_nmos d g s b w=1u l=1u
r1 d s 1meg
.ends
"""


def run_bench(tmp_path, s_low=3.0, s_high=-1.0, kp=-1.0, amp=0.35, t_fail="1",
              ck_swing=0.5, ck_double=0, settling=1, temp=27):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    counts = []
    for name, value in (("t_initial", T_INITIAL), ("t_step", T_STEP),
                        ("t_band_settle", T_BAND), ("t_hold", T_HOLD)):
        body, count = re.subn(rf"^let {name}\s*=\s*\S+", f"let {name} = {value}", body, flags=re.M)
        counts.append(count)
    assert counts == [1, 1, 1, 1], "timing constants not found in the deck"

    params = (f".param s_low={s_low} s_high={s_high} kp={kp} amp={amp} "
              f"t_settle=35n t_fail={t_fail} ck_swing={ck_swing} ck_double={ck_double}\n")
    deck = tmp_path / "vco_test.spice"
    deck.write_text(title + "\n" + params + f".temp {temp}\n" + STUBS + body
                    + f"\n.param settling={settling}\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]

    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def offset(vctrl, s_low, s_high):
    return s_low + (s_high - s_low) * (vctrl - 0.35) / 0.45


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_settling_and_pushing(tmp_path):
    figures = run_bench(tmp_path, s_low=3.0, s_high=-1.0, kp=-1.0)
    assert figures["dead_points"] == 0

    # settling is the offset at the timing point, signed per run
    assert figures["settle_band"] == 5
    assert figures["settle_low_mhz"] == pytest.approx(3.0, abs=0.05)
    assert figures["settle_high_mhz"] == pytest.approx(-1.0, abs=0.05)
    assert figures["settle_hold_mhz"] == pytest.approx(offset(HOLD, 3.0, -1.0), abs=0.05)
    assert figures["settle_mhz"] == pytest.approx(3.0, abs=0.05)

    # pushing, both sides of the step
    assert figures["pushing_mhz_v"] == pytest.approx(-1000, rel=0.01)
    assert figures["pushing_up_mhz_v"] == pytest.approx(-1000, rel=0.01)
    assert figures["pushing_down_mhz_v"] == pytest.approx(-1000, rel=0.01)

    # band table, band 0 first and band 7 stepped in past the settling
    # The sag of the stand-in's own supply pushes every point up by 1 GHz/V.
    sag = 1.0 * SAG
    assert figures["kvco_mhz_v"] == pytest.approx(1000, rel=0.005)
    assert figures["f_low_ghz"] == pytest.approx(7.0 - 0.16 * 7 + sag, abs=2e-5)
    assert figures["f_high_ghz"] == pytest.approx(7.0 + 0.45 - 1e-3 * 1.0 + sag, abs=2e-5)
    assert "drift_margin_mhz" not in figures


def test_drift_on_the_crossing(tmp_path):
    # The crossing runs the drift points and no settling or pushing run.
    figures = run_bench(tmp_path, s_low=3.0, s_high=-1.0, kp=-1.0, settling=0)
    sag = 1.0 * SAG
    assert figures["dead_points"] == 0
    assert figures["drift_margin_mhz"] == pytest.approx(90 - 1.0 + 1000 * sag, abs=0.02)
    for name in ("settle_mhz", "pushing_mhz_v"):
        assert name not in figures


def test_hot_crossing_runs_the_hold_points_only(tmp_path):
    # Bands stop at the grid point above the hold point, so no band figure
    # or dead-point count is printed, and the drift runs go cold.
    figures = run_bench(tmp_path, settling=0, temp=125)
    sag = 1.0 * SAG
    assert figures["drift_margin_mhz"] == pytest.approx(90 - 1.0 + 1000 * sag, abs=0.02)
    assert figures["t_other"] == -40
    for name in ("dead_points", "f_low_ghz", "overlap_pct", "kvco_min_mhz_v", "settle_mhz"):
        assert name not in figures


def test_largest_settling_in_either_order(tmp_path):
    figures = run_bench(tmp_path, s_low=-1.0, s_high=-5.0, kp=0.5)
    assert figures["settle_low_mhz"] == pytest.approx(-1.0, abs=0.05)
    assert figures["settle_high_mhz"] == pytest.approx(-5.0, abs=0.05)
    assert figures["settle_mhz"] == pytest.approx(5.0, abs=0.05)
    assert figures["pushing_mhz_v"] == pytest.approx(500, rel=0.01)


# -----------------------------------------------------------------------------
# No figure without a settled tank
# -----------------------------------------------------------------------------

def test_dead_tank_prints_nothing(tmp_path):
    figures = run_bench(tmp_path, amp=0.1)
    assert figures["dead_points"] == 40
    for name in ("f_low_ghz", "kvco_mhz_v", "settle_mhz", "pushing_mhz_v", "drift_margin_mhz"):
        assert name not in figures


def test_tank_lost_before_the_settling_end(tmp_path):
    # the band run ends at 252 ns
    figures = run_bench(tmp_path, t_fail="260n")
    assert figures["dead_points"] == 0
    assert "f_low_ghz" in figures
    for name in ("settle_mhz", "settle_low_mhz", "pushing_mhz_v", "pushing_up_mhz_v"):
        assert name not in figures


@pytest.mark.parametrize("ck", [{"ck_swing": 0.25}, {"ck_double": 1}])
def test_ck_short_or_doubled_prints_nothing(tmp_path, ck):
    figures = run_bench(tmp_path, **ck)
    assert figures["dead_points"] == 40
    for name in ("f_low_ghz", "settle_mhz", "pushing_mhz_v"):
        assert name not in figures
