# ============================================================================
# pump_bias.py: ge_bias's ib_cp and vpre taps at a corner, from .op runs
# ============================================================================
"""The pump's bias as the chip runs it: ge_bias's ib_cp into ge_cp's input
diode and the three vpre taps, from one .op run at a corner (optionally at
another res parameter set or temperature: variant). The model bench takes
its pump currents from it (icp_table.pump_amps), the loop bench its model's
pump and the K_vco count's taps.

Solver: .op at the kit's default tolerances, rshunt 1e12, nodesets on the
cores' nodes.
"""
import copy
import re
from pathlib import Path

from ge import spice
from ge.spice import SimError


PUMP_LOAD = ("XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=5 m=10 as=0.29 ad=0.29 "
             "ps=2.58 pd=2.58 $ ge_cp's input diode (XMib)")


def pump_bias(corner, res, temp=None):
    """ge_bias's ib_cp (A) into ge_cp's input diode, and the three vpre taps (V), from
    one .op run at the corner with the res parameters of corner `res` (nom, low, high),
    and at temperature temp (C) if given."""
    name = f"res_{res}" + ("" if temp is None else f"_t{temp:g}")
    folder = corner.folder / "pump_bias"
    folder.mkdir(parents=True, exist_ok=True)
    at = variant(corner, res, temp, folder / f"header_{name}.spice")
    outs = ("ib_dtc", "ib_cp", "ib_vco", "ib_buf", "ib_dcm")
    loads = "".join(f"XL{o} {o} {o} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 "
                    f"ps=16.58 pd=16.58\n" for o in outs if o != "ib_cp")
    body = f"""VDD vdd 0 {corner.vdd}
Vlo lo 0 0
Vhi hi 0 {corner.vdd}
Xpd lo 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Xp1 lo 0 0 vdd vdd psel1 sky130_fd_sc_hd__buf_2
Xp0 hi 0 0 vdd vdd psel0 sky130_fd_sc_hd__buf_2
Xb vdd 0 pd psel1 psel0 ib_dtc ib_cpo ib_vco ib_buf ib_dcm vpre ge_bias
Vcp ib_cpo ib_cp 0
{PUMP_LOAD}
{loads}.option rshunt=1e12
.nodeset v(xb.vpa)=1.05 v(xb.na)=0.7 v(xb.nb)=1.2 v(xb.gb)=0.7 v(xb.cb)=0.5
.control
op
let ib_cp = i(vcp)
let t065 = v(xb.t065)
let t085 = v(xb.t085)
let t105 = v(xb.t105)
print ib_cp t065 t085 t105
.endc
"""
    got = spice.run(spice.deck(f"ge_bias ib_cp, {name}", at, body), folder, f"op_{name}")
    missing = [k for k in ("ib_cp", "t065", "t085", "t105") if k not in got]
    if missing:
        raise SimError(f"pump bias at {name}: no {missing}")
    if not 1e-6 < got["ib_cp"] < 50e-6:
        raise SimError(f"pump bias at {name}: ib_cp {got['ib_cp']:.3g} A")
    return got["ib_cp"], (got["t065"], got["t085"], got["t105"])


def corner_res(corner):
    """The res parameter set (nom, low, high) that the corner's header includes."""
    found = re.findall(r"parameters_res_(\w+)\.spice", Path(corner.header).read_text())
    if len(found) != 1 or found[0] not in ("nom", "low", "high"):
        raise SimError(f"{corner.header}: res parameter includes {found}, not one of nom, "
                       f"low, high")
    return found[0]


def variant(corner, res, temp, header):
    """The corner with the res parameters of `res` and, if given, temperature temp (C):
    its header written to `header`, runs in header's folder."""
    text = Path(corner.header).read_text()
    text, count = re.subn(r"parameters_res_\w+\.spice", f"parameters_res_{res}.spice", text)
    if count != 1:
        raise SimError(f"{corner.header}: {count} res parameter includes, not one")
    if temp is not None:
        text, count = re.subn(r"^\.temp .*$", f".temp {temp:g}", text, flags=re.M)
        if count != 1:
            raise SimError(f"{corner.header}: {count} .temp lines, not one")
    header = Path(header)
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(text)
    return _with_header(corner, header, header.parent)


def _with_header(corner, header, folder):
    """The corner with another models header and run folder (same netlist and supply)."""
    out = copy.copy(corner)
    out.header, out.folder = Path(header), Path(folder)
    out.folder.mkdir(parents=True, exist_ok=True)
    return out
