#!/usr/bin/env python3
# ============================================================================
# run.py: one case of ge_ctrl around a measured plant, under Icarus
# ============================================================================
"""Builds ge_ctrl (the logic bench's sources) and runs one case of
test_model_logic.py on a plant file (ge.plant_io); prints its figure:
`lock_time_us = X` (case lock) or `cal_fail_flag = 1` (case cal).

Exits non-zero with no figure when the simulator or cocotb does not run, the
case fails or runs out of its cycles, or its record is missing or garbled
(ge.logic_case). The model bench runs it as a child process, so that each
case's CPU is its own.
"""
import argparse
import importlib.util
import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
LOGIC = ROOT / "benches" / "logic"
sys.path.insert(0, str(ROOT))

from ge.logic_case import CASES, read_case  # noqa: E402
from ge.measure import MeasureError  # noqa: E402

SEED = 1


def sources():
    """ge_ctrl's sources, as the logic bench builds them (benches/logic.py SOURCES)."""
    spec = importlib.util.spec_from_file_location("ge_logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return [ROOT / "rtl" / f"{name}.sv" for name in module.SOURCES]


def run(case, plant, folder):
    """Build and run one case in folder; the checked record (ge.logic_case)."""
    folder = Path(folder).resolve()
    build = folder / "sim_build"
    if build.exists():
        shutil.rmtree(build)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    record = folder / "record.json"
    for stale in (results, record):
        stale.unlink(missing_ok=True)
    try:
        from cocotb_tools.runner import get_runner
        runner = get_runner("icarus")
        runner.build(sources=sources(), hdl_toplevel="ge_ctrl", build_dir=build,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="test_model_logic", testcase=CASES[case], hdl_toplevel="ge_ctrl",
                    build_dir=build, test_dir=folder, results_xml=str(results), seed=SEED,
                    extra_env={"PYTHONPATH": os.pathsep.join([str(HERE), str(LOGIC), str(ROOT)]),
                               "MODEL_PLANT": str(Path(plant).resolve()),
                               "MODEL_LOGIC_RECORD": str(record)},
                    log_file=folder / "sim.log")
    except Exception as error:          # any failure to build or run is no figure
        raise MeasureError(f"case {case}: the simulator did not run: {error}") from error
    return read_case(results, record, case)


def main(argv=None):
    parser = argparse.ArgumentParser(description="one case of ge_ctrl around a measured plant")
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--plant", required=True, help="the plant file (ge.plant_io)")
    parser.add_argument("--folder", required=True, help="the case's run folder")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        out = run(args.case, args.plant, args.folder)
    except MeasureError as error:
        print(f"model_logic: {error}", file=sys.stderr)
        return 1
    if args.case == "lock":
        print(f"lock_time_us = {out['lock_time_us']:.3f}")
    else:
        print(f"cal_fail_flag = {out['cal_fail_flag']}")
    print(f"model_logic {args.case}: {time.time() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
