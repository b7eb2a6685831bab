# ============================================================================
# test_slips.py: planted slips in the figure code must fail their tests
# ============================================================================
"""Each patch in tests/slips/ is a deliberate test bug in the code of one
printed figure. For each, the project's Python files are copied into a
temporary folder, the patch is applied there (never to the work tree), and
the figure's test file is run against the copy in a subprocess: it must fail.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SLIPS = ROOT / "tests" / "slips"

# slip: the test file that must catch it
CATCHERS = {
    "osc_bands_swapped": "tests/test_osc_figures.py",
    "osc_overlap_most": "tests/test_osc_figures.py",
    "osc_fmax_low_end": "tests/test_osc_figures.py",
    "dtc_inl_min": "tests/test_dtc_figures.py",
    "dtc_range_least_trim": "tests/test_dtc_figures.py",
    "dtc_full_scale_sign": "tests/test_dtc_figures.py",
    "loop_power_sign": "tests/test_loop_figures.py",
    "loop_error_mean": "tests/test_loop_figures.py",
    "duty_worst_first": "tests/test_duty_figures.py",
    "duty_polarity": "tests/test_duty_figures.py",
    "dcm_error_mean": "tests/test_dcm_figures.py",
    "dcm_reading_step_bottom": "tests/test_dcm_figures.py",
    "spe_worst_signed": "tests/test_spe_figures.py",
    "spe_zero_sign": "tests/test_spe_figures.py",
}
# slips that the tests are known not to catch: slip -> reason
EXPECTED_MISSES = {}

COPIED = ("ge", "model", "benches", "tests")


def copy_project(dest):
    """The project's Python sources and tests, without run folders or caches."""
    skip = shutil.ignore_patterns("__pycache__", "*.pyc", "build", "cosim", "behavioural")
    for name in COPIED:
        shutil.copytree(ROOT / name, dest / name, ignore=skip)
    shutil.copy2(ROOT / "pytest.ini", dest / "pytest.ini")


def test_every_slip_has_a_catcher():
    patches = {p.stem for p in SLIPS.glob("*.patch")}
    assert patches == set(CATCHERS)
    assert len(patches) >= 9
    for patch in SLIPS.glob("*.patch"):
        assert patch.read_text().startswith("# Deliberate test bug")


def test_catchers_pass_on_the_project():
    files = sorted(set(CATCHERS.values()))
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           *files], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout[-2000:]


def run_slip(name, tmp_path):
    copy = tmp_path / "copy"
    copy_project(copy)
    patch = SLIPS / f"{name}.patch"
    applied = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch",
                              "-i", str(patch)], cwd=copy, capture_output=True, text=True,
                             timeout=30)
    assert applied.returncode == 0, f"{name} does not apply: {applied.stdout}{applied.stderr}"
    env = dict(os.environ, PYTHONPATH=str(copy), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                           CATCHERS[name]], cwd=copy, env=env, capture_output=True,
                          text=True, timeout=120)


def slip_params():
    """Every slip; an expected miss is a strict xfail, so a catch shows up."""
    return [pytest.param(name, marks=pytest.mark.xfail(reason=EXPECTED_MISSES[name],
                                                      strict=True))
            if name in EXPECTED_MISSES else name for name in sorted(CATCHERS)]


@pytest.mark.parametrize("name", slip_params())
def test_slip_is_caught(name, tmp_path):
    result = run_slip(name, tmp_path)
    # 1: tests ran and failed; a collection or usage error is no catch
    assert result.returncode == 1, \
        f"{name} not caught by {CATCHERS[name]} (exit {result.returncode}):\n" \
        f"{result.stdout[-1500:]}"
