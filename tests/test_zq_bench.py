import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import calibration as bench  # noqa: E402
import spicerun  # noqa: E402

model = bench.zq


def params():
    """Legs falling 8 ohm a code from 400 ohm, so code 20 is exactly 240 ohm."""
    pu = [400.0 - 8.0 * code for code in range(32)]
    pd = [410.0 - 8.0 * code for code in range(32)]
    return {"temp": 25.0, "vddq": 0.7, "legs": {"pu_ohm": pu, "pd_ohm": pd, "step_temp": 75.0,
                                                "pu_ohm_step": pu, "pd_ohm_step": pd}}


def thresholds_comparator(thresholds):
    """decide() of comparators that go high above their own threshold."""
    thresholds = np.asarray(thresholds)
    calls = []

    def decide(levels):
        calls.append(np.array(levels))
        return list(np.asarray(levels) > thresholds)
    return decide, calls


# bisection

def test_bisect_known_thresholds():
    truth = [1.3e-3, -4.2e-3, 0.0, 9.9e-3]
    decide, calls = thresholds_comparator(truth)
    found = bench.bisect(decide, len(truth))
    resolution = 2 * bench.WINDOW / 2 ** bench.STEPS
    assert np.all(np.abs(found - truth) <= resolution)
    assert len(calls) == bench.STEPS


def test_bisect_tells_a_threshold_from_its_double_and_its_negative():
    decide, _ = thresholds_comparator([2.5e-3, -2.5e-3])
    found = bench.bisect(decide, 2)
    assert found[0] == pytest.approx(2.5e-3, abs=0.2e-3)
    assert found[1] == pytest.approx(-2.5e-3, abs=0.2e-3)


@pytest.mark.parametrize("threshold", [0.03, -0.03])
def test_bisect_threshold_outside_window_fails(threshold):
    decide, _ = thresholds_comparator([0.0, threshold])
    with pytest.raises(ValueError, match="comparator 1"):
        bench.bisect(decide, 2)


def test_bisect_wrong_count_of_decisions_fails():
    with pytest.raises(ValueError):
        bench.bisect(lambda levels: [True], 2)


# swap states against the model's comparator

@pytest.mark.parametrize("offset_lsb", [1.5, -1.0])
def test_split_swaps_matches_the_model_sign(offset_lsb):
    table = params()
    comparator = model.Comparator(table, offset_lsb)
    vddq = table["vddq"]

    # node levels in volts about VDDQ/2, seed 7 in swap 0 then swap 1
    def decide(levels):
        return [0.5 + level / vddq + (comparator.offset if swap == 0 else -comparator.offset) > 0.5
                for level, swap in zip(levels, (0, 1))]
    found = bench.split_swaps(bench.bisect(decide, 2), [7])
    expected = offset_lsb * model.lsb_fraction(table) * vddq
    assert found[7]["offset"] == pytest.approx(expected, abs=2e-4)
    assert found[7]["common"] == pytest.approx(0.0, abs=2e-4)


def test_split_swaps_known_answer():
    found = bench.split_swaps([-3e-3, 1e-3, 5e-3, -1e-3], [4, 9])
    assert found[4]["offset"] == pytest.approx(4e-3)
    assert found[4]["common"] == pytest.approx(1e-3)
    assert found[9]["offset"] == pytest.approx(-1e-3)
    assert found[9]["common"] == pytest.approx(0.0)


@pytest.mark.parametrize("thresholds", [[1e-3, 2e-3, 3e-3], [1e-3, math.nan, 0.0, 0.0], []])
def test_split_swaps_garbled_fails(thresholds):
    with pytest.raises(ValueError):
        bench.split_swaps(thresholds, [1, 2])


# choosing the worst

def entries(values):
    return {seed: {"offset": value} for seed, value in values.items()}


def test_worst_seeds_both_orders():
    assert bench.worst_seeds(entries({3: 2e-3, 5: -4e-3, 8: 1e-3})) == (3, 5)
    assert bench.worst_seeds(entries({8: 1e-3, 5: -4e-3, 3: 2e-3})) == (3, 5)
    assert bench.worst_seeds(entries({1: -1e-3, 2: 6e-3})) == (2, 1)


@pytest.mark.parametrize("values", [{}, {1: math.nan, 2: 1e-3}])
def test_worst_seeds_garbled_fails(values):
    with pytest.raises(ValueError):
        bench.worst_seeds(entries(values))


def test_farther_both_orders():
    assert bench.farther({"plus": 33.0, "minus": 36.0}, 34.0) == 36.0
    assert bench.farther({"minus": 36.0, "plus": 33.0}, 34.0) == 36.0
    assert bench.farther({"plus": 31.0, "minus": 36.0}, 34.0) == 31.0
    assert bench.farther({"plus": 50.0, "minus": 47.5}, 48.0) == 50.0


@pytest.mark.parametrize("values", [{}, {"plus": math.inf, "minus": 34.0}])
def test_farther_garbled_fails(values):
    with pytest.raises(ValueError):
        bench.farther(values, 34.0)


# compares and their judgement

def test_check_compares_known_answer():
    sequence = bench.check_compares([10, 12], [20, 20], 19, 21)
    pull_up = [entry for entry in sequence if entry[0] == 0]
    pull_down = [entry for entry in sequence if entry[0] == 1]
    assert sorted({entry[2] for entry in pull_up}) == [9, 10, 11, 12, 13]
    assert all(entry[3] == 21 for entry in pull_up)
    assert sorted({entry[3] for entry in pull_down}) == [19, 20, 21]
    assert all(entry[2] == 19 for entry in pull_down)
    assert len(pull_up) == 10 and len(pull_down) == 6
    assert {entry[1] for entry in sequence} == {0, 1}


def test_check_compares_stay_inside_the_codes():
    sequence = bench.check_compares([0, 0], [31, 30], 0, 31)
    assert {entry[2] for entry in sequence if entry[0] == 0} == {0, 1}
    assert {entry[3] for entry in sequence if entry[0] == 1} == {29, 30, 31}


@pytest.mark.parametrize("results", [([10, 12, 14], [20, 20]), ([10, 40], [20, 20]), ([10, 12], [20, True])])
def test_check_compares_garbled_fails(results):
    with pytest.raises(ValueError):
        bench.check_compares(*results, 19, 21)


def model_decisions(table, offset_lsb, sequence):
    comparator = model.Comparator(table, offset_lsb)
    return [comparator.high(select, swap, zq_pu, zq_pd) for select, swap, zq_pu, zq_pd in sequence]


def test_judge_agreeing_block_has_no_miss():
    table = params()
    sequence = bench.check_compares([19, 20], [20, 21], 20, 21)
    result = bench.judge(table, 1.0, 0.0, sequence, model_decisions(table, 1.0, sequence))
    assert result["checks"] == len(sequence) and result["misses"] == 0


def test_judge_counts_a_flip_far_from_the_threshold():
    table = params()
    sequence = [(0, 0, 10, 20), (0, 0, 20, 20)]
    decisions = model_decisions(table, 0.0, sequence)
    decisions[0] = not decisions[0]
    assert bench.judge(table, 0.0, 0.0, sequence, decisions)["misses"] == 1


def test_judge_excuses_a_flip_at_the_threshold():
    table = params()
    sequence = [(0, 1, 20, 20)]  # the pin node sits at VDDQ/2
    decisions = [not model_decisions(table, 0.0, sequence)[0]]
    result = bench.judge(table, 0.0, 0.0, sequence, decisions)
    assert result["misses"] == 0 and result["near"] == 1


def test_judge_catches_an_offset_of_the_wrong_sign():
    table = params()
    sequence = bench.check_compares([17, 23], [17, 23], 20, 20)
    decisions = model_decisions(table, 3.0, sequence)
    assert bench.judge(table, -3.0, 0.0, sequence, decisions)["misses"] > 0


def test_judge_length_mismatch_fails():
    with pytest.raises(ValueError):
        bench.judge(params(), 0.0, 0.0, [(0, 0, 20, 20)], [True, False])


# reading decisions and timing

def test_read_decisions_known_answer():
    log = "decision0 = 7.0e-01\ndecision1 = 1.0e-03\n"
    assert bench.read_decisions(log, 2, 0.7) == [True, False]


@pytest.mark.parametrize("log", ["decision0 = 0.7\n", "decision0 = 0.7\ndecision1 = 0.35\n", ""])
def test_read_decisions_missing_or_unresolved_fails(log):
    with pytest.raises(spicerun.SimulationError):
        bench.read_decisions(log, 2, 0.7)


def timing_waves(settle_at, toggle_after, count=2, vdd=0.7):
    """zq_high toggling TOGGLE_AFTER past each zq_sample rise, the input settling SETTLE_AT into each compare."""
    time = np.arange(0.0, bench.compare_times(count)[0] + 0.2e-9, 1e-12)
    high = np.zeros_like(time)
    difference = np.full_like(time, 1e-3)
    for index in range(count):
        start, rise, end = bench.compare_times(index)
        high[(time >= rise + toggle_after) & (time < end)] = vdd if index % 2 == 0 else 0.0
        if index % 2 == 1:
            high[(time >= start) & (time < rise + toggle_after)] = vdd
        difference[(time >= start) & (time < start + settle_at)] = 5e-3
    return {"time": time, "zq_high": high, "zq_sample": np.zeros_like(time),
            "xzq.xcmp.inp": difference, "xzq.xcmp.inn": np.zeros_like(time)}


def test_block_decisions_known_timing():
    decisions, times = bench.block_decisions(timing_waves(0.3e-9, 0.15e-9), 2, 0.7, 0.5e-3)
    assert decisions == [True, False]
    assert times["node_settle_ns"] == pytest.approx(0.3, abs=0.01)
    assert times["decision_ns"] == pytest.approx(0.15, abs=0.01)
    assert times["compare_ns"] == pytest.approx(2.15, abs=0.01)


def test_block_decisions_slow_node_adds_to_the_compare():
    _, times = bench.block_decisions(timing_waves(2.8e-9, 0.15e-9), 2, 0.7, 0.5e-3)
    assert times["compare_ns"] == pytest.approx(2.8 + 0.15, abs=0.02)


def test_block_decisions_node_moving_at_the_sample_edge_counts_to_the_kick_end():
    _, times = bench.block_decisions(timing_waves(2.2e-9, 0.15e-9), 2, 0.7, 0.5e-3)
    assert times["compare_ns"] == pytest.approx(2.0 + 0.5 + 0.15, abs=0.02)


def test_block_decisions_without_a_toggle_fails():
    waves = timing_waves(0.3e-9, 0.15e-9)
    waves["zq_high"] = np.zeros_like(waves["time"])
    with pytest.raises(spicerun.SimulationError):
        bench.block_decisions(waves, 2, 0.7, 0.5e-3)


def test_block_decisions_short_run_fails():
    waves = timing_waves(0.3e-9, 0.15e-9)
    keep = waves["time"] < bench.compare_times(1)[1]
    with pytest.raises(spicerun.SimulationError):
        bench.block_decisions({name: value[keep] for name, value in waves.items()}, 2, 0.7, 0.5e-3)


# the transistor comparator, once

def test_comparator_decides_the_node_in_both_swap_states(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=bench.CELLS)
    for swap in (0, 1):
        deck = bench.decision_deck(ctx, [1, 1], [10e-3, -10e-3], swap)
        assert bench.read_decisions(ctx.run(f"swap{swap}", deck), 2, 0.7) == [True, False]


def test_model_import_through_dram_gets_the_model(tmp_path):
    # model/dram.py puts bench/ first on the path before model/analog.py imports zq, so no bench may be called zq
    code = (f"import sys; sys.path.insert(0, {str(ROOT / 'model')!r}); import analog, zq; "
            "assert hasattr(zq, 'Comparator') and zq.__file__.endswith('model/zq.py')")
    done = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_training_offsets_take_each_signs_worst_in_lsb(order):
    table = params()
    lsb = model.lsb_fraction(table) * table["vddq"]
    values = {1: 0.5 * lsb, 2: -1.0 * lsb, 3: 0.2 * lsb}
    offsets = {seed: {"offset": values[seed], "common": 0.0} for seed in order}
    found = bench.training_offsets(offsets, table)
    assert found["offsets_lsb"] == pytest.approx((0.5, -1.0))
    assert found["comparator_offset_lsb"] == pytest.approx(1.0)
    assert found["comparator_offset_mv"] == pytest.approx(1e3 * lsb)


def test_training_offsets_refuse_an_empty_or_garbled_set():
    with pytest.raises(ValueError):
        bench.training_offsets({}, params())
    with pytest.raises((ValueError, KeyError)):
        bench.training_offsets({1: {"offset": float("nan")}}, params())
    with pytest.raises(KeyError):
        bench.training_offsets({1: {"common": 0.0}}, params())


# the block's ports, as its level wires them

def test_level_ports_of_the_committed_level():
    ports = bench.level_ports()
    assert ports[0] == "zq_pin" and ports[-3:] == ["vdd", "vddq", "vss"]
    assert {f"zq_pu{bit}" for bit in range(5)} | {f"zq_pd{bit}" for bit in range(5)} <= set(ports)


def test_level_ports_join_continued_lines():
    text = "* level\n.subckt zq_calibration_s3 zq_pin zq_pu0\n+ zq_high vss\nR1 a b 1\n.ends\n"
    assert bench.level_ports(text) == ["zq_pin", "zq_pu0", "zq_high", "vss"]


def test_level_ports_without_the_level_fail():
    with pytest.raises(ValueError):
        bench.level_ports(".subckt other a b\n.ends\n")


def test_block_pins_take_each_bit_of_its_own_bus():
    ports = ["zq_pin"] + [f"zq_pu{bit}" for bit in range(5)] + ["pu4", "pu0", "zq_select", "vdd", "vddq", "vss"]
    nets = {"zq_pin": "pin", "zq_select": "select"}
    pins = bench.block_pins(ports, {"zq_pu": 0b00010, "pu": 0b10000}, nets).split()
    assert pins == ["pin", "0", "vdd", "0", "0", "0", "vdd", "0", "select", "vdd", "vddq", "0"]
    assert bench.block_pins(["zq_pd3"], {"zq_pd": "code"}, {}) == "code3"


@pytest.mark.parametrize("ports, codes", [(["pu0"], {"zq_pu": 3}), (["zq_sample"], {}), (["zq_pu0"], {"zq_pu": 32})])
def test_block_pins_without_a_net_or_with_a_garbled_code_fail(ports, codes):
    with pytest.raises(ValueError):
        bench.block_pins(ports, codes, {})


# the transistor block at one compare

def test_block_answer_takes_the_node_pull_up_from_zq_pu_code(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=bench.CELLS)
    block = json.loads(bench.block_file(ctx, 1).read_text())

    def high(index, select, zq_pu, pu_code):
        pins = {"zq_select": select, "zq_swap": index % 2, "zq_pu_code": zq_pu, "zq_pd_code": 12,
                "pu_code": pu_code, "pd_code": 16}
        return bench.block_answer(block, index, pins)

    # the slice's pu_code is set against zq_pu_code, so a node replica on the slice's pins fails both
    assert high(0, 1, 31, 0) and high(1, 1, 31, 0)
    assert not high(2, 1, 0, 31) and not high(3, 1, 0, 31)
    assert high(4, 0, 31, 0) and not high(5, 0, 0, 31)
