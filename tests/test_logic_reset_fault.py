# =============================================================================
# test_logic_reset_fault.py        reset test against a register without reset
# =============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "logic_state_no_reset.patch"


def rtl_copy(tmp_path, patch=None):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    if patch is not None:
        result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    work = tmp_path / "run"
    work.mkdir()
    return work, [copy / "rtl" / f"{name}.sv" for name in logic.RTL_ORDER]


def test_clean_copy_passes(tmp_path):
    assert logic.reset_test(*rtl_copy(tmp_path)) == 0


# state_q, en_o and hold_o are unknown until the first CLK100 edge
def test_state_register_without_reset_fails(tmp_path):
    work, sources = rtl_copy(tmp_path, PATCH)
    assert logic.reset_test(work, sources) == 3
    log = (work / "reset.log").read_text()
    assert "unknown dut.u_seq.state_q before the first clock" in log
