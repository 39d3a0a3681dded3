#!/usr/bin/env python3
# =============================================================================
# logic.py        Icarus reset test and cocotb cases of the logic
# =============================================================================
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# single-threaded linear algebra in the model and its children
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "logic"
TOP = "anchorclock_logic"
RTL_ORDER = ["anchorclock_pkg", "anchorclock_rst_sync", "anchorclock_sync",
             "anchorclock_fbh_counter", "anchorclock_ref_watchdog", "anchorclock_regs",
             "anchorclock_lock_detect", "anchorclock_seq", "anchorclock_logic"]
SEED = 20261


class BenchFailure(RuntimeError):
    pass


def rtl_sources():
    sources = [ROOT / "rtl" / f"{name}.sv" for name in RTL_ORDER]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchFailure(f"missing RTL: {', '.join(missing)}")
    return sources


def work_dir(name):
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run"))
    path = base / name
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


# -----------------------------------------------------------------------------
# Bring-up library
# -----------------------------------------------------------------------------

def build_library(work):
    result = subprocess.run(["make", "-B", "-C", str(ROOT / "sw"), f"BUILD={work}"],
                            capture_output=True, text=True)
    library = work / "libanchorclock.so"
    if result.returncode != 0 or not library.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchFailure("the bring-up library did not build")
    return library


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

def parse_reset_log(text):
    """Unknown outputs from the reset test's log; None unless it ran to its end."""
    if "reset test complete" not in text.splitlines():
        return None
    figures = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if len(figures) != 1:
        return None
    return int(figures[0])


def reset_test(work, sources=None, ports_only=False):
    image = work / "reset.vvp"
    sources = rtl_sources() if sources is None else sources
    defines = ["-DRESET_PORTS_ONLY"] if ports_only else []
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)] + defines
        + [str(path) for path in sources] + [str(TESTS / "reset_tb.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        sys.stderr.write(compile_run.stderr)
        return None
    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "reset.log").write_text(sim_run.stdout + sim_run.stderr)
    if sim_run.returncode != 0:
        return None
    for line in sim_run.stdout.splitlines():
        if line.startswith("unknown "):
            print(line)
    return parse_reset_log(sim_run.stdout)


# -----------------------------------------------------------------------------
# cocotb cases
# -----------------------------------------------------------------------------

def run_cases(work, environment):
    from cocotb_tools.runner import get_runner

    library = build_library(work)
    results = work / "results.jsonl"
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=work / "sim_build",
                 timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    # the runner hands this process's sys.path to the simulator's Python
    for path in (str(ROOT), str(TESTS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = dict(environment, LOGIC_LIBRARY=str(library), LOGIC_RESULTS=str(results),
                       LOGIC_SEED=str(SEED))
    try:
        runner.test(test_module="cases", hdl_toplevel=TOP, build_dir=work / "sim_build",
                    test_dir=work, extra_env=environment, timescale=("1ns", "1ps"),
                    log_file=work / "cocotb.log")
    except Exception as error:
        sys.stderr.write(f"cocotb run failed: {error}\n")

    return collect_results(results)


def collect_results(results):
    """Cases in plan order; one the simulation never reached counts as failed."""
    if not results.is_file():
        raise BenchFailure(f"the simulation wrote no results ({results})")
    try:
        entries = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    except ValueError as error:
        raise BenchFailure(f"unreadable results in {results}: {error}")
    if not entries or not entries[0].get("plan"):
        raise BenchFailure("the simulation wrote no case plan")
    done = {}
    for entry in entries[1:]:
        if not isinstance(entry.get("case"), str) or not isinstance(entry.get("passed"), bool):
            raise BenchFailure(f"garbled result: {entry}")
        done[entry["case"]] = entry
    ordered = []
    for name in entries[0]["plan"]:
        ordered.append(done.get(name, {"case": name, "passed": False,
                                       "faults": ["did not run: the simulation ended early"],
                                       "notes": []}))
    return ordered, all(name in done for name in entries[0]["plan"])


def report(entry):
    state = "pass" if entry["passed"] else "FAIL"
    text = "; ".join(entry.get("faults", []) + entry.get("notes", [])[:3])
    print(f"{state}  {entry['case']:<28s} {text}".rstrip())


# -----------------------------------------------------------------------------
# Entries
# -----------------------------------------------------------------------------

def bench(arguments):
    status = 0
    unknowns = reset_test(work_dir("reset"))
    if unknowns is None:
        print("reset test did not complete")
        status = 1

    cases_dir = Path(arguments.cases).resolve()
    if arguments.only:
        print(f"cases limited to those matching {arguments.only!r}")
    entries, complete = run_cases(work_dir("cases"), {"LOGIC_MODE": "bench",
                                                       "LOGIC_CASES": str(cases_dir),
                                                       "LOGIC_ONLY": arguments.only})
    for entry in entries:
        report(entry)
    failed = [entry["case"] for entry in entries if not entry["passed"]]
    if failed:
        print("failed cases: " + ", ".join(failed))
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(entries)}")
    if not complete:
        status = 1
    return status


def lock_time(arguments):
    for path in (arguments.table, arguments.params):
        if not Path(path).is_file():
            raise BenchFailure(f"missing input: {path}")
    entries, complete = run_cases(work_dir("lock_time"), {
        "LOGIC_MODE": "lock-time",
        "LOGIC_TABLE": str(Path(arguments.table).resolve()),
        "LOGIC_PARAMS": str(Path(arguments.params).resolve())})
    entry = entries[0]
    report(entry)
    if not (complete and entry["passed"] and "lock_us" in entry):
        return 1
    print(f"lock_us = {entry['lock_us']:.3f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="anchorclock logic bench")
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"),
                        help="folder holding band_table_CORNER.csv and loop_params_CORNER.json")
    parser.add_argument("--only", default="",
                        help="run only the cases whose names match this regular expression")
    commands = parser.add_subparsers(dest="command")
    entry = commands.add_parser("lock-time", help="reset release to LOCKED at one corner")
    entry.add_argument("--table", required=True)
    entry.add_argument("--params", required=True)
    arguments = parser.parse_args()
    try:
        if arguments.command == "lock-time":
            return lock_time(arguments)
        return bench(arguments)
    except BenchFailure as error:
        print(f"logic bench failed: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
