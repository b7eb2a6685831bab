# ============================================================================
# test_div_bench.py: the divider bench's word sources and launch script
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import div  # noqa: E402

VDD = 1.8


def test_changing_bits():
    assert div.changing_bits([19, 20]) == [2, 1, 0]
    assert div.changing_bits([12, 13, 12]) == [0]
    assert div.changing_bits([15, 16]) == [4, 3, 2, 1, 0]
    assert div.changing_bits([31, 31]) == []


def test_sources_hold_the_first_word_and_tie_constant_bits():
    lines = div.bit_sources(VDD, 19, [19, 20], 200e-9)
    text = "\n".join(lines)
    # 19 = 10011: bit 4 tied high, bit 3 tied low, bits 2..0 from sources at the first word
    assert "Xbuf4 vddb 0 0 vddb vddb mod4" in text
    assert "Xbuf3 0 0 0 vddb vddb mod3" in text
    assert "Vmod2 src2 0 pwl(0 0.0000 2.000000e-07 0.0000)" in text
    assert "Vmod0 src0 0 pwl(0 1.8000 2.000000e-07 1.8000)" in text


def test_launch_script_hangs_words_on_the_next_edge():
    relative = [10e-9, 29e-9, 49e-9]
    lines = div.launch_script(VDD, 19, 1e-9, relative, [19, 20, 19], 80e-9, 200e-9)
    assert lines[0] == "stop when time > 8.000000e-08"
    assert lines[2].startswith("meas tran last_div when v(div)=0.9000 rise=last")
    # the next edge comes one first word (19 periods) after the last one
    assert lines[3] == "let base = last_div + 1.900000e-08"
    assert "let la1 = base + 2.900000e-08" in lines
    assert f"let lb1 = base + {29e-9 + div.EDGE:.6e}" in lines
    # bit 2 of 19 is 0, of 20 is 1: up at launch 1, down at launch 2
    alter2 = next(line for line in lines if line.startswith("alter @vmod2"))
    assert alter2 == ("alter @vmod2[pwl] = [ 0 0.0000 $&la1 0.0000 $&lb1 1.8000 "
                      "$&la2 1.8000 $&lb2 0.0000 2.000000e-07 0.0000 ]")
    # the breakpoint goes before the run resumes, and the base is printed
    assert lines[-3:] == ["delete all", "resume", "print base"]


def test_schedule_contract_and_mid_cycle():
    launches, end = div.schedule(0.0, 1e-9, [19, 20, 19], True)
    # each cycle runs the word launched in the cycle before (the first: words[0])
    assert launches == pytest.approx([10e-9, 29e-9, 48e-9])
    assert end == pytest.approx(58e-9)
    launches, _ = div.schedule(0.0, 1e-9, [8, 31], False)
    assert launches == pytest.approx([4e-9, 12e-9])


def test_counted_edges_inside_the_clock_record():
    clk = [0.8e-9, 1.8e-9, 2.8e-9]
    assert list(div.counted_edges(clk, [0.72e-9, 1.9e-9, 2.7e-9])) == [1.9e-9, 2.7e-9]
    assert list(div.counted_edges(clk, [0.9e-9, 1.9e-9])) == [0.9e-9, 1.9e-9]
    assert list(div.counted_edges(clk, [0.9e-9, 2.9e-9])) == [0.9e-9]
    with pytest.raises(div.MeasureError):
        div.counted_edges([], [0.9e-9])
