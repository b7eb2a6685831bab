# ============================================================================
# spice.py: ngspice runs for the command benches
# ============================================================================
"""Runs plain ngspice decks inside a bench's own folder.

Every command bench includes $SIGNOFF_HEADER (models, corner, temperature,
vdd) and $SIGNOFF_NETLIST (the project's cells) in the decks that it writes.
Outside signoff, ``header_for()`` writes the same includes for a corner so
that make targets can run the benches too.
"""
import os
import re
import subprocess
import sys
import threading
import zlib
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A"
COMBINED = KIT / "libs.tech" / "combined"
STDCELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimError(RuntimeError):
    """A simulation that did not run to the end, or a measure that failed."""


# ----------------------------------------------------------------------------
# corner set-up
# ----------------------------------------------------------------------------
CORNERS = {
    "tt": ("tt", 1.8, 25, None),
    "ss_hot": ("ss", 1.71, 125, "high"),
    "ff_cold": ("ff", 1.89, -40, "low"),
    "sf_cold": ("sf", 1.71, -40, None),
    "fs_hot": ("fs", 1.71, 125, None),
}


def header_for(corner, folder, seed=None):
    """Write the models header of a corner the way signoff does; return its path."""
    process, vdd, temp, rescap = CORNERS[corner]
    cont = COMBINED / "continuous"
    param = rescap or "nom"
    res = cap = rescap or "typical"
    mm = 1 if seed is not None else 0
    lines = [
        f"* {corner}",
        f".param MC_MM_SWITCH={mm}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{process}.spice",
        f".include {cont}/parameters_res_{param}.spice",
        f".include {cont}/parameters_cap_{param}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".option seed={seed if seed is not None else 1}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    path = Path(folder) / f"header_{corner}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


class Corner:
    """The corner a bench runs at: from signoff's environment, or named."""

    def __init__(self, folder=None, corner=None, seed=None):
        env = os.environ
        default = ROOT / "build" / "bench" / f"{Path(sys.argv[0]).stem}_{corner or 'tt'}"
        self.folder = Path(folder or env.get("SIGNOFF_DIR") or default).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if env.get("SIGNOFF_HEADER") and corner is None:
            self.name = env["SIGNOFF_CORNER"]
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.seed = env.get("SIGNOFF_SEED") or None
        else:
            # outside signoff: a named corner, and mismatch sample `seed` if given (the
            # header signoff writes for that sample)
            self.name = corner or "tt"
            self.header = header_for(self.name, self.folder, seed=seed)
            self.netlist = cells_netlist(self.folder)
            self.vdd = CORNERS[self.name][1]
            self.temp = CORNERS[self.name][2]
            self.seed = None if seed is None else str(seed)
        # the first mismatch sample of a corner (seed 1), or a run without samples
        self.first_sample = self.seed in (None, "", "1")
        for name, text in (("header", self.header), ("netlist", self.netlist)):
            if not Path(text).is_file():
                raise SimError(f"missing {name} file {text}")


def cells_netlist(folder):
    """All project cells in one file, for runs outside signoff."""
    parts = [f"* cells of {ROOT.name}"]
    for path in sorted((ROOT / "ip").glob("ge_*.spice")):
        if path.name == "ge_pll.spice":
            continue
        parts.append(path.read_text())
    out = Path(folder) / "cells.spice"
    out.write_text("\n".join(parts) + "\n")
    return out


# ----------------------------------------------------------------------------
# kit standard cells
# ----------------------------------------------------------------------------
def kit_cells(names, folder):
    """Copy the named sky130_fd_sc_hd subcircuits into the run folder."""
    wanted = set(names)
    found, keep, out = set(), False, []
    for line in STDCELLS.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            keep = name in wanted
            if keep:
                found.add(name)
        if keep:
            out.append(line)
        if keep and low.startswith(".ends"):
            keep = False
    missing = wanted - found
    if missing:
        raise SimError(f"kit cells not found: {sorted(missing)}")
    tag = zlib.crc32(" ".join(sorted(found)).encode())
    path = Path(folder) / f"kit_cells_{tag:08x}.spice"
    text = ("* sky130_fd_sc_hd cells used by the bench (copied at run time)\n"
            + "\n".join(out) + "\n")
    # written whole and renamed, so a run reading the same file never sees it half written
    return write_whole(path, text)


# ----------------------------------------------------------------------------
# running a deck
# ----------------------------------------------------------------------------
MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
FAILED_MEAS = re.compile(r"^\s*Error: measure\s+(\S+)", re.IGNORECASE)
FAILED_LINE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", re.IGNORECASE)
BAD = re.compile(r"\b(error|fatal|aborted|timestep too small|singular matrix|"
                 r"no such vector|not available|cannot|can't)\b", re.IGNORECASE)


def write_whole(path, text):
    """Write a file that runs side by side may read: whole and renamed, never half written.

    ngspice reads .spiceinit from its working folder; a run that starts while
    another rewrites that file in place can read it empty and lose the kit's
    compatibility mode (ngbehavior=hsa), which changes its results.
    """
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return path
    partial = path.with_name(f"{path.name}.{os.getpid()}_{threading.get_ident()}.part")
    partial.write_text(text)
    partial.replace(path)
    return path


def run(deck, folder, name, may_fail=(), timeout=None):
    """Run one deck in batch mode; return its printed values as a dict.

    The run fails on a non-zero exit, on any error line in the log, and on a
    measure that failed unless its name is in may_fail (a failed measure is
    then absent from the result, never an old value).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_whole(folder / ".spiceinit", SPICEINIT)
    cir = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    cir.write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", cir.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{name}: ngspice timed out") from exc
    text = proc.stdout + "\n" + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exit {proc.returncode}, see {log}")
    return parse_log(text, may_fail, str(log))


def parse_log(text, may_fail=(), where="log"):
    """Printed 'name = value' lines of an ngspice log, checked for errors."""
    allowed = {m.lower() for m in may_fail}
    values, failed = {}, set()
    for line in text.splitlines():
        m = FAILED_MEAS.match(line) or FAILED_LINE.match(line)
        if m:
            failed.add(m.group(1).lower())
            continue
        m = MEAS.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
            continue
        if BAD.search(line) and not line.lower().lstrip().startswith("warning"):
            raise SimError(f"'{line.strip()}' in {where}")
    bad = failed - allowed
    if bad:
        raise SimError(f"failed measures {sorted(bad)} in {where}")
    for key in failed:
        values.pop(key, None)
    return values


def read_wrdata(path):
    """Read a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames.

    A name written twice (wrdata of "all" repeats the time scale) keeps its first column."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"missing waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SimError(f"garbled waveform file {path}")
    out = {}
    for i, n in enumerate(names):
        out.setdefault(n.lower(), data[:, i])
    return out


KIT_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+")


# KLU: the same time points and edges as the sparse solver (within 0.4 ps on
# an oscillator deck, doc/runs.md) in a third to two thirds of the time.
# .noise needs the sparse solver (its results are wrong under KLU).
SOLVERS = ("klu", "sparse")


def deck(title, corner, body, extra_includes=(), netlist=None, solver="klu"):
    """A deck: title, the corner's header, the cells (the corner's netlist unless
    another is given), the kit cells that any of them use (copied into the run
    folder), extra includes, the solver's option, body."""
    if solver not in SOLVERS:
        raise SimError(f"unknown solver {solver!r}: one of {SOLVERS}")
    netlist = Path(netlist or corner.netlist)
    files = [netlist] + [Path(p) for p in extra_includes]
    used = set(KIT_NAME.findall(body))
    for path in files:
        used |= set(KIT_NAME.findall(path.read_text()))
    inc = [f".include {corner.header}", f".include {netlist}"]
    if used:
        inc.append(f".include {kit_cells(sorted(used), corner.folder)}")
    inc += [f".include {p}" for p in extra_includes]
    inc.append(f".option {solver}")
    return f"* {title}\n" + "\n".join(inc) + "\n" + body.rstrip() + "\n.end\n"


def read_raw(path):
    """Read the first plot of a binary raw file that ngspice's `write` made.

    Returns the variable names (lower case, as the file spells them: v(node),
    i(source)) and a (points, variables) array. A real plot only; anything
    else fails.
    """
    path = Path(path)
    if not path.is_file():
        raise SimError(f"missing raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimError(f"{path}: no binary section")
    header = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    for i, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[i + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if fields.get("flags", "").split()[:1] != ["real"]:
        raise SimError(f"{path}: not a real plot (flags {fields.get('flags')!r})")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as exc:
        raise SimError(f"{path}: garbled header") from exc
    if len(names) != count:
        raise SimError(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise SimError(f"{path}: {data.size} values for {points} points of {count} variables")
    return names, data.reshape(points, count)


def state_at(names, data, when):
    """Every node voltage of a raw file's plot at time `when`, interpolated, by node name.

    Currents and the time itself are left out.
    """
    if names[:1] != ["time"]:
        raise SimError("raw plot without time as its first variable")
    t = data[:, 0]
    if not t[0] <= when <= t[-1]:
        raise SimError(f"state at {when:.4g} s outside the run (0 to {t[-1]:.4g} s)")
    return {name[2:-1]: float(np.interp(when, t, data[:, i])) for i, name in enumerate(names)
            if name.startswith("v(") and name.endswith(")")}
