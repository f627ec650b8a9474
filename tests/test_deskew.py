"""Tests of the deskew cell's sweep and figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import deskew  # noqa: E402
import spicerun  # noqa: E402


def table(step=1.5, start=40.0):
    return start + step * np.arange(deskew.CODES)


def sweep(rise_rise=None, rise_fall=None, fall_rise=None, fall_fall=None):
    return {
        "rise": {"rise_ps": table() if rise_rise is None else rise_rise,
                 "fall_ps": table(start=38.0) if rise_fall is None else rise_fall},
        "fall": {"rise_ps": table() if fall_rise is None else fall_rise,
                 "fall_ps": table(start=38.0) if fall_fall is None else fall_fall},
    }


def with_step(at, size, step=1.5):
    steps = np.full(deskew.CODES - 1, step)
    steps[at] = size
    return 40.0 + np.concatenate([[0.0], np.cumsum(steps)])


# figures

def test_even_tables():
    found = deskew.figures(sweep())
    assert found["deskew_step_ps"] == pytest.approx(1.5)
    assert found["deskew_range_ui"] == pytest.approx(63 * 1.5 / 125)
    assert found["deskew_rise_fall_ps"] == pytest.approx(0.0)
    assert found["deskew_mid_rise_ps"] == pytest.approx(40.0 + 32 * 1.5)


def test_doubled_step_is_seen():
    found = deskew.figures(sweep(rise_rise=with_step(31, 3.0)))
    assert found["deskew_step_ps"] == pytest.approx(3.0)


@pytest.mark.parametrize("cell,edge", [("rise", "rise_ps"), ("rise", "fall_ps"), ("fall", "rise_ps"), ("fall", "fall_ps")])
def test_step_of_every_cell_and_edge_counts(cell, edge):
    tables = sweep()
    tables[cell][edge] = with_step(10, 3.7)
    assert deskew.figures(tables)["deskew_step_ps"] == pytest.approx(3.7)


@pytest.mark.parametrize("first,second", [(2.5, 3.5), (3.5, 2.5)])
def test_worst_step_in_either_order(first, second):
    found = deskew.figures(sweep(rise_rise=with_step(5, first), fall_fall=with_step(50, second)))
    assert found["deskew_step_ps"] == pytest.approx(3.5)


@pytest.mark.parametrize("first,second", [(1.0, 1.2), (1.2, 1.0)])
def test_smallest_range_in_either_order(first, second):
    found = deskew.figures(sweep(rise_fall=table(step=first), fall_rise=table(step=second)))
    assert found["deskew_range_ui"] == pytest.approx(63 * 1.0 / 125)


def test_mid_code_is_the_rise_cells_evaluate_edge():
    found = deskew.figures(sweep(rise_fall=table(start=10.0), fall_rise=table(start=20.0)))
    assert found["deskew_mid_rise_ps"] == pytest.approx(40.0 + 32 * 1.5)


@pytest.mark.parametrize("offset", [1.5, -1.5])
def test_rise_fall_difference_either_sign(offset):
    shifted = table(start=38.0)
    shifted[40:] += offset
    found = deskew.figures(sweep(fall_fall=np.maximum.accumulate(shifted) + 1e-6 * np.arange(64)))
    assert found["deskew_rise_fall_fall_ps"] == pytest.approx(abs(offset), abs=1e-3)
    assert found["deskew_rise_fall_rise_ps"] == pytest.approx(0.0)
    assert found["deskew_rise_fall_ps"] == pytest.approx(abs(offset), abs=1e-3)


def test_edges_are_kept_apart():
    # the fall edge of the fall cell against the rise edge of the rise cell is not a pair
    found = deskew.figures(sweep(fall_fall=table(start=45.0)))
    assert found["deskew_rise_fall_fall_ps"] == pytest.approx(7.0)
    assert found["deskew_rise_fall_rise_ps"] == pytest.approx(0.0)


@pytest.mark.parametrize("bad", [
    table()[:-1],
    np.concatenate([table(), [200.0]]),
    table().reshape(8, 8),
    ["a"] * 64,
])
def test_garbled_or_short_table_fails(bad):
    with pytest.raises(ValueError):
        deskew.figures(sweep(rise_rise=bad))


def test_missing_edge_fails():
    tables = sweep()
    del tables["rise"]["fall_ps"]
    with pytest.raises(ValueError, match="fall_ps"):
        deskew.figures(tables)


def test_falling_table_fails():
    with pytest.raises(ValueError, match="falls from code 31"):
        deskew.figures(sweep(fall_rise=with_step(31, -0.5)))


def test_flat_step_fails():
    with pytest.raises(ValueError):
        deskew.check_table(with_step(12, 0.0))


def test_nan_fails():
    values = table()
    values[20] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        deskew.figures(sweep(rise_fall=values))


def test_missing_cell_fails():
    tables = sweep()
    del tables["fall"]
    with pytest.raises(ValueError):
        deskew.figures(tables)


# stimulus and edges

def test_code_changes_between_pulses():
    rises, schedule = deskew.plan([0, 31, 32, 63])
    assert len(rises) == deskew.WARM + 4
    for (when, code), rise in zip(schedule[1:], rises[deskew.WARM:-1]):
        assert rise + deskew.UI < when < rise + deskew.PERIOD
    assert [code for _, code in schedule] == [0, 31, 32, 63]


def test_code_bits_are_lsb_first():
    bits = deskew.code_bits([(0.0, 1), (1e-9, 32)])
    assert bits["k0"][0][1] != 0 and bits["k5"][0][1] == 0
    assert bits["k5"][-1][1] != 0 and bits["k0"][-1][1] == 0


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        deskew.plan([0, 64])


def test_edge_count_mismatch_fails():
    with pytest.raises(spicerun.SimulationError):
        deskew.pair_delays([1e-9, 2e-9], [1.05e-9], "test")


def test_output_before_input_fails():
    with pytest.raises(spicerun.SimulationError):
        deskew.pair_delays([1e-9, 2e-9], [0.99e-9, 2.05e-9], "test")


def square(rises, width, delay, stop, step=1e-12, vdd=0.7, edge=10e-12):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise in rises:
        start = rise + delay
        value += vdd * (np.clip((time - start + edge / 2) / edge, 0, 1) - np.clip((time - start - width + edge / 2) / edge, 0, 1))
    return time, value


def synthetic(codes, delay=60e-12, extra=None):
    rises, schedule = deskew.plan(codes)
    stop = rises[-1] + deskew.PERIOD
    time, into = square(rises, deskew.UI, 0.0, stop)
    _, out = square(rises, deskew.UI, delay, stop)
    wave = {"time": time, "in_rise": into, "out_rise": out, "in_fall": 0.7 - into, "out_fall": 0.7 - out,
            "out_held": np.zeros_like(time), "i(vrise)": np.zeros_like(time), "i(vheld)": np.zeros_like(time)}
    if extra is not None:
        # a glitch away from the level the net idles at
        glitch = 0.7 * ((time > rises[-1] + 400e-12) & (time < rises[-1] + 450e-12))
        wave[extra] = wave[extra] - glitch if wave[extra][-1] > 0.35 else wave[extra] + glitch
    return wave, rises, schedule


def test_delays_of_a_known_wave():
    wave, rises, schedule = synthetic([0, 1, 2])
    found = deskew.delays(wave, rises, schedule, 0.7)
    for cell in ("rise", "fall"):
        for edge in ("rise_ps", "fall_ps"):
            assert found[cell][edge] == pytest.approx([60.0] * 3, abs=0.05)


@pytest.mark.parametrize("net", ["out_rise", "out_fall"])
def test_extra_output_edge_fails(net):
    wave, rises, schedule = synthetic([0, 1, 2], extra=net)
    with pytest.raises(spicerun.SimulationError):
        deskew.delays(wave, rises, schedule, 0.7)


def test_held_output_that_rises_fails():
    wave, rises, schedule = synthetic([0, 1, 2], extra="out_held")
    with pytest.raises(spicerun.SimulationError, match="held"):
        deskew.delays(wave, rises, schedule, 0.7)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        deskew.load(tmp_path / "deskew.txt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "deskew.txt"
    path.write_text("1e-12 0.1 1e-12\n")
    with pytest.raises(spicerun.SimulationError):
        deskew.load(path)


# code moved under a pulse

VDD = 0.7
HELD = [(100e-12 + 250e-12 * index, 220e-12 + 250e-12 * index) for index in range(6)]


def pulses(edges, stop=1.8e-9, step=1e-12, ramp=10e-12, heights=None):
    """A clock of (rise, fall) pulses whose ramps cross VDD/2 exactly at the given times."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for index, (rise, fall) in enumerate(edges):
        height = VDD if heights is None else heights[index]
        shape = np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - fall) / ramp + 0.5, 0, 1)
        value += height * shape
    return time, value


def edges_of(edges, **options):
    return deskew.output_edges(*pulses(edges, **options), VDD)


def moved(index, rise=0.0, fall=0.0, edges=HELD):
    edges = list(edges)
    edges[index] = (edges[index][0] + rise, edges[index][1] + fall)
    return edges


def later(edges, delay):
    return [(rise + delay, fall + delay) for rise, fall in edges]


def test_output_edges_of_a_clean_train():
    found = edges_of(HELD)
    assert found["rise"] * 1e12 == pytest.approx([rise * 1e12 for rise, _ in HELD], abs=1e-6)
    assert found["fall"] * 1e12 == pytest.approx([fall * 1e12 for _, fall in HELD], abs=1e-6)


def test_clean_train_has_no_errors():
    held = edges_of(HELD)
    found = deskew.edge_errors(held, held, edges_of(later(HELD, 3e-12)))
    assert found == {"extra_edges": 0, "worst_ps": pytest.approx(0.0, abs=1e-6)}


def test_train_at_the_new_code_has_no_errors():
    new = edges_of(later(HELD, 3e-12))
    assert deskew.edge_errors(new, edges_of(HELD), new)["worst_ps"] == pytest.approx(0.0, abs=1e-6)


def test_change_between_pulses_has_no_errors():
    # the first three pulses at the old code, the rest at the new
    case = HELD[:3] + later(HELD, 3e-12)[3:]
    found = deskew.edge_errors(edges_of(case), edges_of(HELD), edges_of(later(HELD, 3e-12)))
    assert found["extra_edges"] == 0
    assert found["worst_ps"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("rise,fall,worst", [(0.0, -40e-12, -40.0), (0.0, 25e-12, 25.0), (-30e-12, 0.0, -30.0),
                                             (15e-12, 0.0, 15.0)])
def test_moved_edge_by_a_known_amount(rise, fall, worst):
    held = edges_of(HELD)
    found = deskew.edge_errors(edges_of(moved(3, rise, fall)), held, held)
    assert found["extra_edges"] == 0
    assert found["worst_ps"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("shift,worst", [(1e-12, 1.0), (2.5e-12, -0.5), (-2e-12, -2.0), (5e-12, 2.0)])
def test_edge_is_held_to_the_nearer_deck(shift, worst):
    # the new code's edges come 3 ps after the old code's
    found = deskew.edge_errors(edges_of(moved(2, fall=shift)), edges_of(HELD), edges_of(later(HELD, 3e-12)))
    assert found["worst_ps"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("first,second,worst", [(6e-12, -9e-12, -9.0), (-9e-12, 6e-12, -9.0),
                                                (9e-12, -6e-12, 9.0), (-6e-12, 9e-12, 9.0)])
def test_worst_of_two_moved_edges_in_either_order(first, second, worst):
    held = edges_of(HELD)
    case = moved(4, fall=second, edges=moved(1, rise=first))
    assert deskew.edge_errors(edges_of(case), held, held)["worst_ps"] == pytest.approx(worst, abs=1e-3)


def test_extra_pulse_is_counted_with_its_distance():
    # a 20 ps pulse 60 ps after the fourth fall, whose fall lies 80 ps from it
    held = edges_of(HELD)
    case = HELD + [(HELD[3][1] + 60e-12, HELD[3][1] + 80e-12)]
    found = deskew.edge_errors(edges_of(case), held, held)
    assert found["extra_edges"] == 2
    assert found["worst_ps"] == pytest.approx(80.0, abs=1e-3)


def test_swallowed_pulse_is_counted():
    # the fourth pulse a runt that never reaches half the supply
    held = edges_of(HELD)
    found = deskew.edge_errors(edges_of(HELD, heights=[VDD] * 3 + [0.3 * VDD] + [VDD] * 2), held, held)
    assert found["extra_edges"] == -2
    assert found["worst_ps"] == pytest.approx(0.0, abs=1e-6)


def test_directions_are_kept_apart():
    # a train one width later would match if rises were held to falls
    held = edges_of(HELD)
    found = deskew.edge_errors(edges_of(later(HELD, 120e-12)), held, held)
    assert found["worst_ps"] == pytest.approx(120.0, abs=1e-3)


def test_held_decks_that_differ_in_count_fail():
    with pytest.raises(ValueError, match="old code"):
        deskew.edge_errors(edges_of(HELD), edges_of(HELD), edges_of(HELD[:5]))


@pytest.mark.parametrize("which", ["case", "old", "new"])
def test_missing_direction_fails(which):
    edges = {"case": edges_of(HELD), "old": edges_of(HELD), "new": edges_of(HELD)}
    del edges[which]["fall"]
    with pytest.raises(ValueError, match=which):
        deskew.edge_errors(edges["case"], edges["old"], edges["new"])


@pytest.mark.parametrize("bad", [[np.nan, 1e-9], [[1e-9, 2e-9]], ["a", "b"]])
def test_garbled_edges_fail(bad):
    case = edges_of(HELD)
    case["rise"] = bad
    with pytest.raises(ValueError):
        deskew.edge_errors(case, edges_of(HELD), edges_of(HELD))


def test_held_deck_without_edges_fails():
    empty = {"rise": np.array([]), "fall": np.array([])}
    with pytest.raises(ValueError):
        deskew.edge_errors(edges_of(HELD), empty, empty)


def test_case_without_edges_fails():
    empty = {"rise": np.array([]), "fall": np.array([])}
    with pytest.raises(ValueError, match="no output edge"):
        deskew.edge_errors(empty, edges_of(HELD), edges_of(HELD))


def test_garbled_waveform_edges_fail():
    time, value = pulses(HELD)
    value[50] = np.nan
    with pytest.raises(ValueError):
        deskew.output_edges(time, value, VDD)
    with pytest.raises(ValueError):
        deskew.output_edges(time[:-1], value, VDD)
    with pytest.raises(ValueError):
        deskew.output_edges(*pulses(HELD), 0.0)


def test_train_is_two_bursts_at_4_ghz():
    rises = deskew.train(2)
    assert rises.size == 2 * deskew.BURST
    assert np.diff(rises[:deskew.BURST]) == pytest.approx([250e-12] * (deskew.BURST - 1))
    assert rises[deskew.BURST] - rises[deskew.BURST - 1] == pytest.approx(deskew.BURST_GAP)


def test_code_pins_move_in_10_ps():
    bits = deskew.code_bits([(0.0, 31), (1e-9, 32)], edge=deskew.GLITCH_EDGE)
    for net in ("k0", "k5"):
        (start, _), (end, _) = bits[net][-2:]
        assert (start, end) == pytest.approx((995e-12, 1005e-12))


# the cell on transistors

def test_cell_at_tt(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=deskew.CELLS)
    found, wave, _ = deskew.run_codes(ctx, tmp_path, [0, 32, 63], name="quick")
    for cell in ("rise", "fall"):
        for edge in ("rise_ps", "fall_ps"):
            values = found[cell][edge]
            assert values[0] < values[1] < values[2]
            assert values[2] - values[0] > 62.5
    assert np.max(wave["out_held"]) < 0.1 * ctx.params["vdd"]
