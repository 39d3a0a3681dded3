# =============================================================================
# test_logic_bench.py        known answers for the logic bench's own code
# =============================================================================
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import logic  # noqa: E402

STUB = """
`timescale 1ns / 1ps
module anchorclock_logic (
  input  logic       clk_i, rst_ni, clk_fbh_i, phok_i,
  input  logic [3:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  input  logic       reg_we_i,
  output logic [7:0] reg_rdata_o,
  output logic       en_o, hold_o,
  output logic [2:0] band_o,
  output logic [1:0] icp_o, sel_o,
  output logic       oe_o, locked_o
);
  assign reg_rdata_o = 8'd0;
  assign en_o = 1'b0;
  assign hold_o = HOLD;
  assign band_o = BAND;
  assign icp_o = 2'd1;
  assign sel_o = 2'd0;
  assign oe_o = 1'b0;
  assign locked_o = 1'b0;
  initial begin
    STOP
  end
endmodule
"""


def stub(tmp_path, hold="1'b0", band="3'd4", stop=""):
    path = tmp_path / "stub.sv"
    path.write_text(STUB.replace("HOLD", hold).replace("BAND", band).replace("STOP", stop))
    return [path]


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

def test_reset_log_known_answer():
    assert logic.parse_reset_log("reset_unknowns = 3\nreset test complete\n") == 3
    assert logic.parse_reset_log("reset_unknowns = 0\nreset test complete\n") == 0


def test_reset_log_incomplete_or_garbled():
    assert logic.parse_reset_log("reset_unknowns = 0\n") is None
    assert logic.parse_reset_log("reset_unknowns = x\nreset test complete\n") is None
    assert logic.parse_reset_log("reset_unknowns = 0\nreset_unknowns = 0\nreset test complete\n") is None
    assert logic.parse_reset_log("") is None


def test_reset_counts_each_unknown_port(tmp_path):
    assert logic.reset_test(tmp_path, stub(tmp_path), ports_only=True) == 0
    assert logic.reset_test(tmp_path, stub(tmp_path, hold="1'bx"), ports_only=True) == 1
    assert logic.reset_test(tmp_path, stub(tmp_path, hold="1'bz", band="3'b1x0"),
                            ports_only=True) == 2


def test_reset_crash_gives_no_figure(tmp_path):
    assert logic.reset_test(tmp_path, stub(tmp_path, stop="#20 $fatal(1);"), ports_only=True) is None
    assert logic.reset_test(tmp_path, stub(tmp_path, stop="#20 $finish;"), ports_only=True) is None
    assert logic.reset_test(tmp_path, [tmp_path / "missing.sv"]) is None


def test_reset_without_internals_gives_no_figure(tmp_path):
    assert logic.reset_test(tmp_path, stub(tmp_path)) is None


# -----------------------------------------------------------------------------
# Case results
# -----------------------------------------------------------------------------

def write_results(path, lines):
    path.write_text("".join(json.dumps(line) + "\n" for line in lines))
    return path


def test_results_in_plan_order_with_missing_case(tmp_path):
    path = write_results(tmp_path / "r.jsonl", [
        {"plan": ["a", "b", "c"]},
        {"case": "b", "passed": False, "faults": ["x"], "notes": []},
        {"case": "a", "passed": True, "faults": [], "notes": []}])
    entries, complete = logic.collect_results(path)
    assert [entry["case"] for entry in entries] == ["a", "b", "c"]
    assert [entry["passed"] for entry in entries] == [True, False, False]
    assert not complete


def test_results_missing_empty_or_garbled(tmp_path):
    with pytest.raises(logic.BenchFailure):
        logic.collect_results(tmp_path / "none.jsonl")
    with pytest.raises(logic.BenchFailure):
        logic.collect_results(write_results(tmp_path / "e.jsonl", [{"plan": []}]))
    with pytest.raises(logic.BenchFailure):
        logic.collect_results(write_results(tmp_path / "g.jsonl", [
            {"plan": ["a"]}, {"case": "a", "passed": "yes"}]))
    (tmp_path / "t.jsonl").write_text('{"plan": ["a"]}\n{"case": "a", "pass')
    with pytest.raises(logic.BenchFailure):
        logic.collect_results(tmp_path / "t.jsonl")


# -----------------------------------------------------------------------------
# Lock-time entry
# -----------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases"


def lock_time(tmp_path, name, icp_scale=1.0, r_scale=1.0):
    data = json.loads((CASES / "loop_params_tt.json").read_text())
    for key in ("icp_up_a", "icp_dn_a"):
        data[key] = [value * icp_scale for value in data[key]]
    data["r_ohm"] *= r_scale
    params = tmp_path / f"{name}.json"
    params.write_text(json.dumps(data))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "lock-time",
                             "--table", str(CASES / "band_table_tt.csv"), "--params", str(params)],
                            capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / name)))
    found = re.findall(r"^lock_us = ([0-9.]+)$", result.stdout, re.MULTILINE)
    return result.returncode, float(found[0]) if len(found) == 1 else None


def test_slower_loop_locks_later(tmp_path):
    code, nominal = lock_time(tmp_path, "nominal")
    assert code == 0 and nominal is not None
    code, slower = lock_time(tmp_path, "slower", icp_scale=0.1)
    assert code == 0 and slower is not None
    assert slower > nominal + 1.0


def test_unstable_loop_gives_no_lock_time(tmp_path):
    assert lock_time(tmp_path, "unstable", r_scale=1e-3) == (1, None)


# -----------------------------------------------------------------------------
# Bring-up code against register files without the block
# -----------------------------------------------------------------------------

def bringup(tmp_path, registers):
    """Bring-up code on a register file given as a function of the address."""
    from harness import READ_FN, WRITE_FN, load_library

    library = load_library(logic.build_library(tmp_path))
    writes = []
    read_callback = READ_FN(lambda context, address: registers(address))
    write_callback = WRITE_FN(lambda context, address, data: writes.append((address, data)))
    code = library.anchorclock_bringup(read_callback, write_callback, None, 128, 1, 0)
    return code, writes


@pytest.mark.parametrize("value", [0xFF, 0x00])
def test_constant_bus_is_no_device(tmp_path, value):
    assert bringup(tmp_path, lambda address: value) == (3, [])


@pytest.mark.parametrize("status, code", [(0x01, 2), (0x03, 0), (0x07, 1), (0x05, 1)])
def test_lock_needs_cal_done_without_cal_fail(tmp_path, status, code):
    def registers(address):
        return 0xAC if address == 6 else status

    result, writes = bringup(tmp_path, registers)
    assert result == code
    assert writes[-1] == (0, 0x01)
