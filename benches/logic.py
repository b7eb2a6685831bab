#!/usr/bin/env python3
# ============================================================================
# logic.py: ge_ctrl's cocotb bench under Icarus
# ============================================================================
"""Builds ge_ctrl, runs every case of benches/logic around the loop model and
prints cases, failures and unknown_outputs. A failed case listed in
cases.MISSES is printed on stderr with its reason and is not counted in
failures; a listed case that passes is printed too. Exits non-zero, with no
figure, when the simulator or cocotb does not run or the results cannot be
read."""
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
sys.path[:0] = [str(ROOT), str(BENCH)]

from cases import CASES, MISSES, UNKNOWN_FILE  # noqa: E402
from ge.logic_results import read_cases, read_unknown_outputs, split_misses  # noqa: E402
from ge.measure import MeasureError  # noqa: E402

SOURCES = ("ge_lms_pkg", "ge_sync_bit", "ge_handshake", "ge_reset_sync", "ge_regs", "ge_watchdog",
           "ge_freq", "ge_band", "ge_icp", "ge_lock", "ge_lms", "ge_seq", "ge_accum", "ge_ctrl")
SEED = 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    build = folder / "sim_build"
    if build.exists():
        shutil.rmtree(build)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    record = folder / UNKNOWN_FILE
    for stale in (results, record):
        stale.unlink(missing_ok=True)

    try:
        from cocotb_tools.runner import get_runner
        runner = get_runner("icarus")
        runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in SOURCES],
                     hdl_toplevel="ge_ctrl", build_dir=build, build_args=["-g2012"],
                     timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="test_ge_ctrl", hdl_toplevel="ge_ctrl", build_dir=build,
                    test_dir=folder, results_xml=str(results), seed=SEED,
                    extra_env={"PYTHONPATH": os.pathsep.join([str(BENCH), str(ROOT)]),
                               "LOGIC_RESULTS_DIR": str(folder)},
                    log_file=folder / "sim.log")
    except Exception as error:          # any failure to build or run is no figure
        print(f"logic: the bench did not run: {error}", file=sys.stderr)
        return 1

    try:
        cases, failed = read_cases(results, CASES)
        failures, missed, passed = split_misses(failed, CASES, MISSES)
        unknown = read_unknown_outputs(record)
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in failures:
        print(f"logic: failed case {name}", file=sys.stderr)
    for name in missed:
        print(f"logic: listed miss {name} failed, not counted: {MISSES[name]}", file=sys.stderr)
    for name in passed:
        print(f"logic: listed miss {name} now passes, to be removed from the list: "
              f"{MISSES[name]}", file=sys.stderr)
    print(f"cases = {cases}")
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
