# ============================================================================
# test_accum.py: ge_accum under Icarus against its equations
# ============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ge import cosim
from ge.measure import MeasureError
from ge.spice import ROOT, SimError

TESTBENCH = ROOT / "tests" / "cases" / "accum_tb.sv"
CYCLES = 400
CHANNELS = (19.3, 19.5, 19.8, 12.04, 20.0)
LSB = 1.0 / 128

GOOD_CODE = "assign code_next   = 7'd127 - residue[23:17];"
WRONG_POLARITY = "assign code_next   = residue[23:17];"
EARLY_CODE = "assign code_next   = 7'd127 - residue_sum[23:17];"

WRAPPER_TESTBENCH = """`timescale 1ns / 1ps
module wrapper_tb;
    logic clk = 0, rst_n = 1, step = 0;
    logic [15:0] packed_out;
    int log_file;
    ge_accum_cosim dut (.digital_in({clk, rst_n, step}), .digital_out(packed_out));
    always #10 clk = ~clk;
    initial begin
        log_file = $fopen("wrapper.txt", "w");
        #1 rst_n = 0;
        #52 rst_n = 1;
        #400 step = 1;
    end
    initial begin
        #5;
        repeat (60) begin
            @(posedge clk);
            #15 $fdisplay(log_file, "%b", packed_out);
        end
        $fclose(log_file);
        $finish;
    end
endmodule
"""


# ----------------------------------------------------------------------------
# running the testbench
# ----------------------------------------------------------------------------
def simulate(folder, n_value, rtl=cosim.RTL, cycles=CYCLES, words=None):
    """Run accum_tb on an RTL file; return {(edge, phase): (rst_n, mod, th, bin, code)}.

    words, an (integer, fraction) pair, replaces the channel n_value."""
    folder = Path(folder)
    integer, fraction = words or cosim.fcw_words(n_value)
    vvp = folder / "accum_tb.vvp"
    log = folder / "accum_tb.txt"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "accum_tb", "-o", str(vvp),
                    str(TESTBENCH), str(rtl)], check=True, capture_output=True, text=True)
    subprocess.run(["vvp", "-n", str(vvp), f"+int={integer}", f"+frac={fraction}",
                    f"+cycles={cycles}", f"+log={log}"], check=True, capture_output=True,
                   text=True, cwd=folder)
    lines = log.read_text().split("\n")
    assert "END" in lines, "testbench log ended early"
    samples = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "S":
            continue
        values = fields[3:]
        assert not any(c in "xXzZ" for v in values for c in v), f"unknown output: {line}"
        samples[(int(fields[1]), int(fields[2]))] = tuple(int(v, 2) for v in values)
    return samples


def pairs_of(samples, cycles=CYCLES):
    """mod launched after edge R0+k (read before edge R0+k+1) and the code launched at R0+k+1."""
    start = cosim.RESET_EDGES
    mods = [samples[(start + k, 15)][1] for k in range(cycles)]
    codes = [samples[(start + k + 1, 5)][4] for k in range(cycles)]
    return mods, codes


def expected_pairs(n_value, cycles=CYCLES):
    return cosim.accumulator_sequence([cosim.fcw_words(n_value)] * cycles)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    results = {}
    for n_value in CHANNELS:
        folder = tmp_path_factory.mktemp(f"accum_{n_value}")
        results[n_value] = simulate(folder, n_value)
    return results


def patched(tmp_path, old, new):
    text = cosim.RTL.read_text()
    assert text.count(old) == 1, "the line to patch is not in the RTL exactly once"
    copy = tmp_path / "ge_accum.sv"
    copy.write_text(text.replace(old, new))
    return copy


# ----------------------------------------------------------------------------
# RTL against the equations
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("n_value", CHANNELS)
def test_pairs_match_reference(runs, n_value):
    mods, codes = pairs_of(runs[n_value])
    expected = expected_pairs(n_value)
    assert mods == [pair[0] for pair in expected]
    assert codes == [pair[1] for pair in expected]


@pytest.mark.parametrize("n_value", CHANNELS)
def test_outputs_move_on_their_own_edges(runs, n_value):
    samples = runs[n_value]
    last = cosim.RESET_EDGES + CYCLES
    for edge in range(1, last):
        # mod holds over the rising edge, the code over the falling edge
        assert samples[(edge + 1, 5)][1] == samples[(edge, 15)][1]
        assert samples[(edge, 15)][2:] == samples[(edge, 5)][2:]


@pytest.mark.parametrize("n_value", CHANNELS)
def test_thermometer_decode(runs, n_value):
    for _, mod, th, binary, code in runs[n_value].values():
        assert th == cosim.thermometer(code)
        assert binary == code & 15
    assert cosim.thermometer(64) == 0b0001111
    assert cosim.thermometer(0) == 0
    assert cosim.thermometer(127) == 0b1111111


@pytest.mark.parametrize("n_value", CHANNELS)
def test_reset_values(runs, n_value):
    samples = runs[n_value]
    integer, _ = cosim.fcw_words(n_value)
    held = [value for (edge, _), value in samples.items() if edge <= cosim.RESET_EDGES]
    assert len(held) > 8 and any(v[0] == 0 for v in held)
    assert all(v[2:] == (0b0001111, 0, cosim.CODE_RESET) for v in held)
    # the domain's reset (1 to 3 ns) clears mod to 20, which holds up to the first falling edge
    assert samples[(-3, 0)][1] == cosim.MOD_IDLE
    assert samples[(-2, 5)][1] == cosim.MOD_IDLE
    # held, from the first falling edge (20 ns) on: the channel's integer part, up to and
    # through the release, where mod takes fcw_int one falling edge before the accumulator starts
    held_mods = [value[1] for (edge, phase), value in samples.items()
                 if (edge, phase) >= (-2, 15) and edge <= cosim.RESET_EDGES - 1]
    assert len(held_mods) > 8 and set(held_mods) == {integer}
    assert samples[(cosim.RESET_EDGES - 1, 15)][1] == integer
    assert samples[(cosim.RESET_EDGES, 5)][4] == cosim.CODE_RESET
    assert samples[(cosim.RESET_EDGES, 15)][4] == cosim.CODE_RESET


@pytest.mark.parametrize("n_value", CHANNELS)
def test_modulus_total(runs, n_value):
    mods, _ = pairs_of(runs[n_value])
    # pair 0 is the release edge, where nothing is accumulated yet
    for count in (50, 137, CYCLES - 1):
        assert abs(sum(mods[1:count + 1]) - count * n_value) <= 1.0


@pytest.mark.parametrize("n_value", (19.8, 19.3, 12.04))
def test_residue_cancels(runs, n_value):
    mods, codes = pairs_of(runs[n_value])
    error = cosim.residue_time_error(mods, codes, n_value)
    assert np.ptp(error) <= LSB + 1e-6


# ----------------------------------------------------------------------------
# planted bugs on copies: the checks above must catch them
# ----------------------------------------------------------------------------
def test_wrong_polarity_is_caught(tmp_path):
    samples = simulate(tmp_path, 19.8, patched(tmp_path, GOOD_CODE, WRONG_POLARITY))
    mods, codes = pairs_of(samples)
    spread = np.ptp(cosim.residue_time_error(mods, codes, 19.8))
    assert spread > 1.0, f"the reversed DTC code left only {spread:.3f} T_out of spread"
    assert codes != [pair[1] for pair in expected_pairs(19.8)]


def test_idle_word_of_20_is_caught(tmp_path):
    samples = simulate(tmp_path, 12.04, patched(tmp_path, "mod <= mod_hold;", "mod <= MOD_IDLE;"))
    with pytest.raises(AssertionError):
        test_reset_values({12.04: samples}, 12.04)


def test_cleared_channel_holds_mod_idle(tmp_path):
    """The sequencer's channel reads 0 before its first start: mod stays 20 while held."""
    samples = simulate(tmp_path, None, cycles=20, words=(0, 0))
    held = [value[1] for key, value in samples.items() if key < (cosim.RESET_EDGES - 1, 15)]
    assert len(held) > 8 and set(held) == {cosim.MOD_IDLE}


def test_code_a_cycle_early_is_caught(tmp_path):
    samples = simulate(tmp_path, 19.8, patched(tmp_path, GOOD_CODE, EARLY_CODE))
    mods, codes = pairs_of(samples)
    spread = np.ptp(cosim.residue_time_error(mods, codes, 19.8))
    assert spread > 0.5, f"a code one cycle early left only {spread:.3f} T_out of spread"


# ----------------------------------------------------------------------------
# the d_cosim wrapper under Icarus alone
# ----------------------------------------------------------------------------
def test_wrapper_packs_and_steps(tmp_path):
    vvp = cosim.build(tmp_path, fcw_a=19.6, fcw_b=19.8)
    assert vvp.is_file()
    (tmp_path / "wrapper_tb.sv").write_text(WRAPPER_TESTBENCH)
    compiled = tmp_path / "wrapper_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "wrapper_tb", "-o", str(compiled),
                    str(tmp_path / "wrapper_tb.sv"), str(cosim.WRAPPER), str(cosim.RTL)],
                   check=True, capture_output=True, text=True)
    subprocess.run(["vvp", "-n", str(compiled)], check=True, cwd=tmp_path, capture_output=True)
    rows = (tmp_path / "wrapper.txt").read_text().split()
    assert len(rows) == 60 and all(set(row) <= {"0", "1"} for row in rows)
    words = [int(row, 2) for row in rows]
    mods = [w >> 11 for w in words]
    ths = [(w >> 4) & 127 for w in words]
    bins = [w & 15 for w in words]
    assert all(th == (1 << th.bit_length()) - 1 for th in ths)
    codes = [(th.bit_length() << 4) | b for th, b in zip(ths, bins)]

    # row j is read 15 ns after the rising edge at 10 + 20 j ns; rst_n rises at
    # 53 ns, so edge R0 is row 2 + RESET_EDGES; step rises at 453 ns
    first = 2 + cosim.RESET_EDGES
    count = len(rows) - first - 1
    edge_times = [10 + 20 * (first + k) for k in range(count)]
    expected = cosim.accumulator_sequence(
        [cosim.fcw_words(19.8 if when > 453 else 19.6) for when in edge_times])
    assert mods[first:first + count] == [pair[0] for pair in expected]
    assert codes[first + 1:first + 1 + count] == [pair[1] for pair in expected]
    assert expected[-1][0] in (19, 20) and expected[5] != expected[-5]


def test_netlist_text(tmp_path):
    vvp = tmp_path / "fake.vvp"
    vvp.write_text("")
    text = cosim.netlist(vvp, "ref_dtc", "rst_n", "step", prefix="lg")
    assert "Alg_in [ref_dtc rst_n step] [lg_clk lg_rstn lg_step] lg_adc" in text
    assert text.count("sky130_fd_sc_hd__buf_2") == 16
    for net in cosim.OUTPUT_NETS:
        assert f"{net} sky130_fd_sc_hd__buf_2" in text
        assert f"Cwlg_{net} {net} VSS 5f" in text
    assert "rise_delay=10p" in text and "t_rise=50p" in text and "delay=20p" in text
    assert cosim.OUTPUT_NETS[0] == "mod4" and cosim.OUTPUT_NETS[-1] == "bin0"
    with pytest.raises(SimError):
        cosim.netlist(tmp_path / "missing.vvp", "a", "b", "c")


# ----------------------------------------------------------------------------
# reference equations and waveform readers
# ----------------------------------------------------------------------------
def test_fcw_words():
    assert cosim.fcw_words(19.8) == (19, 13421773)
    assert cosim.fcw_words(12.04) == (12, 671089)
    assert cosim.fcw_words(20.0) == (20, 0)
    for bad in (11.99, 20.01, float("nan")):
        with pytest.raises(ValueError):
            cosim.fcw_words(bad)


def test_accumulator_sequence_known_answer():
    half = cosim.accumulator_sequence([(19, 1 << 23)] * 5)
    assert half == [(19, 127), (19, 63), (20, 127), (19, 63), (20, 127)]
    with pytest.raises(ValueError):
        cosim.accumulator_sequence([(19, 1 << 24)])


def test_residue_time_error_known_answer():
    # N = 19.5: the divider falls 0.5 T_out behind every other cycle and the code makes it up
    error = cosim.residue_time_error([19, 19, 20, 19], [127, 63, 127, 63], 19.5)
    assert np.allclose(error, [-0.5 - 127 / 128, -1 - 63 / 128, -0.5 - 127 / 128, -1 - 63 / 128])
    with pytest.raises(MeasureError):
        cosim.residue_time_error([19, 20], [127], 19.5)
    with pytest.raises(MeasureError):
        cosim.residue_time_error([], [], 19.5)


def _square(t, period, delay, vdd=1.8, edge=20e-12):
    phase = np.mod(t - delay, period) / period
    return np.where(phase < 0.5, vdd, 0.0)


def test_sample_word():
    t = np.linspace(0, 10e-9, 1001)
    wave = {"time": t, "a": np.full_like(t, 1.8), "b": np.zeros_like(t), "c": np.full_like(t, 1.7)}
    assert list(cosim.sample_word(wave, ("a", "b", "c"), [1e-9, 5e-9], 1.8)) == [5, 5]
    assert list(cosim.sample_word(wave, ("b", "a"), 2e-9, 1.8)) == [1]
    wave["mid"] = np.full_like(t, 0.9)
    with pytest.raises(MeasureError):
        cosim.sample_word(wave, ("a", "mid"), 1e-9, 1.8)
    with pytest.raises(MeasureError):
        cosim.sample_word(wave, ("a", "absent"), 1e-9, 1.8)
    with pytest.raises(MeasureError):
        cosim.sample_word(wave, ("a",), 20e-9, 1.8)


def test_launch_delays():
    t = np.arange(0, 200e-9, 5e-12)
    clock = _square(t, 20e-9, 0.0)            # rises at 0, 20, ..., falls at 10, 30, ...
    after_fall = _square(t, 40e-9, 10.3e-9)    # moves 0.3 ns after every falling edge
    after_rise = _square(t, 40e-9, 20.2e-9)    # moves 0.2 ns after every rising edge
    delays = cosim.launch_delays(t, clock, after_fall, 1.8, "fall", start=1e-9)
    assert delays.size >= 8 and np.allclose(delays, 0.3e-9, atol=10e-12)
    assert np.allclose(cosim.launch_delays(t, clock, after_rise, 1.8, "rise", start=1e-9),
                       0.2e-9, atol=10e-12)
    with pytest.raises(MeasureError):
        cosim.launch_delays(t, clock, after_rise, 1.8, "fall", start=1e-9)
    with pytest.raises(MeasureError):
        cosim.launch_delays(t, clock, after_fall, 1.8, "sideways")


def test_worst_delay_both_orders():
    t = np.arange(0, 200e-9, 5e-12)
    clock = _square(t, 20e-9, 0.0)
    early = _square(t, 40e-9, 10.3e-9)
    late = _square(t, 40e-9, 10.7e-9)
    for nets in ((early, late), (late, early)):
        assert cosim.worst_delay(t, clock, nets, 1.8, "fall", start=1e-9) == pytest.approx(
            0.7e-9, abs=10e-12)


# ----------------------------------------------------------------------------
# preloaded start of a locked run
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("n_value", [19.8, 19.6, 15.6, 12.04, 20.0])
def test_preload_continues_the_locked_sequence(n_value):
    mods, codes = cosim.preload_sequence(n_value, 60)
    mods, codes = np.asarray(mods), np.asarray(codes)
    # divider edge minus delayed reference edge, in output periods, from edge 0
    drift = np.cumsum(mods[:-1]) - np.arange(1, 60) * n_value - (codes[1:] - codes[0]) / 128.0
    assert np.ptp(drift) < 1.0 / 128 and np.max(np.abs(drift)) < 1.0 / 128
    assert codes[0] == cosim.CODE_RESET


def test_preload_with_a_reversed_code_fails_the_sequence():
    mods, codes = cosim.preload_sequence(19.8, 60)
    codes = 2 * cosim.CODE_RESET - np.asarray(codes)
    drift = np.cumsum(mods[:-1]) - np.arange(1, 60) * 19.8 - (codes[1:] - codes[0]) / 128.0
    assert np.ptp(drift) > 0.3


def test_preloaded_wrapper_runs_the_sequence(tmp_path):
    n_value = 19.8
    residue, mod, code = cosim.preload_state(n_value)
    vvp = cosim.build(tmp_path, n_value, n_value,
                      params={"PRELOAD": 1, "RESIDUE0": residue, "MOD0": mod, "CODE0": code})
    bench = tmp_path / "tb.sv"
    bench.write_text("""`timescale 1ns / 1ps
module tb #(parameter int FCW_INT = 19, parameter int FCW_FRAC = 0, parameter int RESIDUE0 = 0,
            parameter int MOD0 = 20, parameter int CODE0 = 64);
    logic clk = 0;
    logic [15:0] out;
    ge_accum_cosim #(.FCW_A_INT(FCW_INT), .FCW_A_FRAC(FCW_FRAC), .FCW_B_INT(FCW_INT),
                     .FCW_B_FRAC(FCW_FRAC), .PRELOAD(1), .RESIDUE0(RESIDUE0), .MOD0(MOD0),
                     .CODE0(CODE0)) dut (.digital_in({clk, 1'b0, 1'b0}), .digital_out(out));
    initial begin
        #1 $display("W %0d %0d", out[15:11], dut.code);
        repeat (12) begin
            #9 clk = 1;
            #10 clk = 0;
            #1 $display("W %0d %0d", out[15:11], dut.code);
        end
        $finish;
    end
endmodule
""")
    out = tmp_path / "tb.vvp"
    integer, fraction = cosim.fcw_words(n_value)
    params = {"FCW_INT": integer, "FCW_FRAC": fraction, "RESIDUE0": residue, "MOD0": mod,
              "CODE0": code}
    command = ["iverilog", "-g2012", "-s", "tb", "-o", str(out)]
    command += [f"-Ptb.{k}={v}" for k, v in params.items()]
    subprocess.run(command + [str(bench), str(cosim.WRAPPER), str(cosim.RTL)], check=True)
    assert vvp.is_file()
    lines = [l.split() for l in subprocess.run(["vvp", str(out)], capture_output=True, text=True,
                                               check=True).stdout.splitlines() if l.startswith("W ")]
    seen_mods = [int(l[1]) for l in lines]
    seen_codes = [int(l[2]) for l in lines]
    mods, codes = cosim.preload_sequence(n_value, 13)
    # after edge k's falling edge: the modulus of cycle k+1 -> k+2, the code of edge k+1
    assert seen_codes[0] == codes[0] and seen_mods[0] == mods[0]
    assert seen_codes[1:] == codes[1:13]
    assert seen_mods[1:] == mods[1:13]
