"""Read DFE in the model: conditional eye, margins, starting tap and the model bench's DFE figures."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import channel  # noqa: E402
import eye  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

UI = 125e-12
VDDQ = 0.70
AMPLITUDE = 0.30
ARRIVAL = 400e-12
STEP_FRAC = 0.5 / 63
LADDER_STEP = VDDQ * STEP_FRAC
Q12 = 7.0345  # Q(x) = 1e-12
Q12_HALF = 6.9372  # Q(x) = 2e-12


def trapezoid(t, amplitude, edge, start=ARRIVAL):
    corners = [start - edge / 2, start + edge / 2, start + UI - edge / 2, start + UI + edge / 2]
    return np.interp(t, corners, [0, amplitude, amplitude, 0])


def made_eye(post_cursor=0.0, edge=2e-12, noise_v=0.0):
    """A made-up eye whose only ISI is a flat first post-cursor (the drop of a 0 one bit later)."""
    t = np.arange(0, 3e-9, 1e-12)
    responses = np.zeros((3, t.size))
    responses[0] = trapezoid(t, AMPLITUDE, edge) + trapezoid(t, post_cursor, edge, ARRIVAL + UI)
    dc_drop = responses[0].sum() * 1e-12 / UI
    model = eye.StatisticalEye(t, responses, dc_drop, VDDQ, noise_v, 0.0)
    model.assumed = {"ber": 1e-12, "slicer_noise_mv_rms": noise_v * 1e3, "jitter_ps_rms": 0.0}
    return model


def params(offsets_mv=None):
    rise = [300.0 + 5 * code for code in range(128)]
    return {
        "vddq": VDDQ,
        "slicer": {"noise_mv": 0.0, "aperture_ps": 5.0,
                   "offsets_mv": np.zeros((8, 2)).tolist() if offsets_mv is None else offsets_mv},
        # code 32 lands on the made-up eye's middle
        "vref": {"low_frac": (VDDQ - AMPLITUDE / 2) / VDDQ - 32 * STEP_FRAC, "step_frac": STEP_FRAC,
                 "error_mv": 2.0},
        "strobe": {"rise_delay_ps": rise, "fall_delay_ps": [delay + 1.0 for delay in rise],
                   "duty_error_ps": 3.0, "tree_skew_ps": 0.5},
    }


# Conditional eye with a known first post-cursor
@pytest.mark.parametrize("tap", [4 * LADDER_STEP, -3 * LADDER_STEP])
def test_halves_separate_by_twice_the_tap(tap):
    # a tap h1 in the usual symmetric terms is half the drop that a 0 one bit earlier adds
    model = made_eye(post_cursor=2 * tap)
    middle = VDDQ - AMPLITUDE / 2
    result = eye.conditional_eye({}, 48.0, middle, middle - 2 * tap, model=model)
    assert result["high"]["height_mv"] == pytest.approx(AMPLITUDE * 1e3, abs=0.2)
    assert result["low"]["height_mv"] == pytest.approx(AMPLITUDE * 1e3, abs=0.2)
    assert result["separation_mv"] == pytest.approx(2 * tap * 1e3, abs=0.2)
    assert result["high"]["middle_mv"] == pytest.approx(middle * 1e3, abs=0.2)

    plain = eye.statistical_eye({}, 48.0, middle - tap, model=model)
    assert plain["height_mv"] == pytest.approx((AMPLITUDE - 2 * abs(tap)) * 1e3, abs=0.2)


def test_noise_costs_each_half_a_whole_tail():
    # each rail of a half is one pattern, the plain eye's inner rails half of them
    tap = 4 * LADDER_STEP
    model = made_eye(post_cursor=2 * tap, noise_v=3e-3)
    middle = VDDQ - AMPLITUDE / 2
    result = eye.conditional_eye({}, 48.0, middle, middle - 2 * tap, model=model)
    assert result["height_mv"] == pytest.approx((AMPLITUDE - 2 * Q12 * 3e-3) * 1e3, abs=0.2)
    plain = eye.statistical_eye({}, 48.0, middle - tap, model=model)
    assert plain["height_mv"] == pytest.approx((AMPLITUDE - 2 * tap - 2 * Q12_HALF * 3e-3) * 1e3, abs=0.2)


def test_half_at_the_other_threshold_is_narrower():
    tap = 4 * LADDER_STEP
    model = made_eye(post_cursor=2 * tap, edge=40e-12)
    middle = VDDQ - AMPLITUDE / 2
    right = eye.conditional_eye({}, 48.0, middle, middle - 2 * tap, model=model)
    swapped = eye.conditional_eye({}, 48.0, middle - 2 * tap, middle, model=model)
    assert right["high"]["width_ps"] > swapped["high"]["width_ps"] + 5
    assert right["low"]["width_ps"] > swapped["low"]["width_ps"] + 5


@pytest.mark.parametrize("steps", [4, -4])
def test_start_tap_in_ladder_codes(steps):
    tap = steps * LADDER_STEP
    model = made_eye(post_cursor=2 * tap)
    codes = eye.dfe_model_codes(params(), 48.0, model)
    assert codes["tap_codes"] == steps
    assert codes["tap_mv"] == pytest.approx(tap * 1e3, abs=0.2)
    assert (codes["vref_high_code"], codes["vref_low_code"]) == (32, 32 - 2 * steps)
    assert codes["vref_code"] == 32 - steps
    assert eye.dfe_start_tap(params(), 48.0, model) == steps


def test_ladder_codes_round_trip():
    assert eye.ladder_code(params(), eye.vref_volts(params(), 17)) == 17
    assert eye.ladder_code(params(), eye.vref_volts(params(), 17) + 0.4 * LADDER_STEP) == 17
    assert eye.ladder_code(params(), 5.0) == 63
    assert eye.ladder_code(params(), -5.0) == 0
    for code in (64, -1, 2.5, True):
        with pytest.raises(ValueError):
            eye.vref_volts(params(), code)


# Margins
def test_without_a_post_cursor_the_dfe_margin_is_the_plain_one():
    model = made_eye(edge=40e-12)
    plain = eye.timing_margin(params(), 48.0, 32, model=model)
    result = eye.dfe_margin(params(), 48.0, 32, 32, model=model)
    band = LADDER_STEP / 2 + 2e-3
    kept = UI - 2 * band * 40e-12 / AMPLITUDE
    assert result["margin_ps"] == pytest.approx(kept * 1e12 - 5 - 3 - 5 - 0.5, abs=0.3)
    assert result["margin_ps"] == pytest.approx(plain["margin_ps"], abs=0.05)
    assert len(result["rows"]) == 32
    assert result["vref_low_mv"] == pytest.approx(result["vref_high_mv"])


@pytest.mark.parametrize("bad_half", ["high", "low"])
def test_margin_takes_the_worse_half_in_either_order(bad_half):
    tap = 4 * LADDER_STEP
    model = made_eye(post_cursor=2 * tap, edge=40e-12)
    # offsets of both signs in one half move its windows apart, so that half sets both ends of the overlap
    offsets = np.zeros((8, 2))
    offsets[3, 1], offsets[5, 0] = 24.0, -24.0
    given = {"offsets_mv": offsets, "low_offsets_mv": np.zeros((8, 2))}
    if bad_half == "low":
        given = {"offsets_mv": np.zeros((8, 2)), "low_offsets_mv": offsets}
    result = eye.dfe_margin(params(), 48.0, 32, 24, model=model, **given)
    assert result["worst"]["half"] == bad_half
    assert (result["worst"]["bit"], result["worst"]["group"]) in ((3, "fall"), (5, "rise"))
    other = "low" if bad_half == "high" else "high"
    assert result[f"{bad_half}_margin_ps"] < result[f"{other}_margin_ps"] - 4
    assert result["margin_ps"] == min(result["high_margin_ps"], result["low_margin_ps"])


def deskew_tables(step=2.0):
    return {"rise_ps": [30.0 + step * code for code in range(64)],
            "fall_ps": [31.0 + step * code for code in range(64)]}


def test_deskewed_dfe_margin_without_a_post_cursor_is_the_deskew_margin():
    model = made_eye(edge=40e-12)
    corner = dict(params(), deskew=deskew_tables())
    codes = [32] * 16
    plain = eye.deskew_margin(corner, 48.0, 32, 40, codes, model=model)
    result = eye.dfe_deskew_margin(corner, 48.0, 32, 32, 40, codes, model=model)
    band = LADDER_STEP / 2 + 2e-3
    kept = UI - 2 * band * 40e-12 / AMPLITUDE
    # one deskew step (2 ps) and the aperture (5 ps), no delay step, duty error or tree skew
    assert result["margin_ps"] == pytest.approx(kept * 1e12 - 2 - 5, abs=0.3)
    assert result["margin_ps"] == pytest.approx(plain["margin_ps"], abs=0.05)
    assert len(result["rows"]) == 32


def test_deskewed_dfe_margin_takes_the_codes_back_from_the_skews():
    model = made_eye(edge=40e-12)
    corner = dict(params(), deskew=deskew_tables())
    skews = np.zeros(8)
    skews[2] = 10.0
    # every slicer samples at the middle of the unskewed windows at the mid code
    centred = eye.dfe_deskew_margin(corner, 48.0, 32, 32, 40, [32] * 16, model=model)
    middle = (model.centre * 1e12 + centred["rows"][0]["sample_ps"])
    given = {"model": model, "skews_ps": skews, "sample_ps": np.full((8, 2), middle)}
    codes = [32] * 16
    late = eye.dfe_deskew_margin(corner, 48.0, 32, 32, 40, codes, **given)
    codes[4] = codes[5] = 37  # 10 ps later on both edges of bit 2
    moved = eye.dfe_deskew_margin(corner, 48.0, 32, 32, 40, codes, **given)
    backwards = [32] * 16
    backwards[4] = backwards[5] = 27  # the wrong sign doubles the distance
    wrong = eye.dfe_deskew_margin(corner, 48.0, 32, 32, 40, backwards, **given)
    assert late["worst"]["bit"] == 2
    assert moved["margin_ps"] == pytest.approx(centred["margin_ps"], abs=0.3)
    assert late["margin_ps"] == pytest.approx(moved["margin_ps"] - 20, abs=0.5)
    assert wrong["margin_ps"] == pytest.approx(moved["margin_ps"] - 40, abs=0.5)


@pytest.mark.parametrize("bad_half", ["high", "low"])
def test_deskewed_dfe_margin_takes_the_worse_half_in_either_order(bad_half):
    tap = 4 * LADDER_STEP
    model = made_eye(post_cursor=2 * tap, edge=40e-12)
    corner = dict(params(), deskew=deskew_tables())
    # offsets of both signs in one half move its windows apart, so that both
    # sit off the middle of the overlap where the mid codes sample
    offsets = np.zeros((8, 2))
    offsets[3, 1], offsets[5, 0] = 24.0, -24.0
    given = {"offsets_mv": offsets, "low_offsets_mv": np.zeros((8, 2))}
    if bad_half == "low":
        given = {"offsets_mv": np.zeros((8, 2)), "low_offsets_mv": offsets}
    result = eye.dfe_deskew_margin(corner, 48.0, 32, 24, 40, [32] * 16, model=model, **given)
    assert result["worst"]["half"] == bad_half
    assert (result["worst"]["bit"], result["worst"]["group"]) in ((3, "fall"), (5, "rise"))
    other = "low" if bad_half == "high" else "high"
    assert result[f"{bad_half}_margin_ps"] < result[f"{other}_margin_ps"] - 4
    assert result["margin_ps"] == min(result["high_margin_ps"], result["low_margin_ps"])


def test_deskewed_dfe_margin_refuses_garbled_codes():
    model = made_eye(edge=40e-12)
    corner = dict(params(), deskew=deskew_tables())
    with pytest.raises(ValueError):
        eye.dfe_deskew_margin(corner, 48.0, 32, 32, 40, [32] * 15, model=model)
    with pytest.raises(ValueError):
        eye.dfe_deskew_margin(corner, 48.0, 32, 32, 40, [64] + [32] * 15, model=model)
    with pytest.raises(eye.ParameterError):
        eye.dfe_deskew_margin(params(), 48.0, 32, 32, 40, [31] + [32] * 15, model=model)


def test_off_margin_counts_a_closed_eye_as_zero():
    model = made_eye(edge=40e-12)
    shut = params()
    shut["vref"]["low_frac"] += 0.5  # every threshold above the high rail
    result = eye.dfe_off_margin(shut, 48.0, 32, model=model)
    assert result["margin_ps"] == 0.0
    assert result["raw_margin_ps"] < -10
    assert eye.dfe_off_margin(params(), 48.0, 32, model=model)["margin_ps"] > 100


def test_dfe_functions_refuse_garbled_input():
    model = made_eye(post_cursor=0.04)
    with pytest.raises(ValueError):
        model.errors(0.5, predecessor=2)
    with pytest.raises(ValueError):
        model.bathtub(0.5, predecessor=True)
    with pytest.raises(ValueError):
        eye.conditional_eye({}, 48.0, float("nan"), 0.5, model=model)
    with pytest.raises(ValueError):
        eye.dfe_margin(params(), 48.0, 64, 30, model=model)
    with pytest.raises(ValueError):
        eye.dfe_margin(params(), 48.0, 40, 30, model=model, low_offsets_mv=np.zeros((7, 2)))
    missing = params()
    del missing["vref"]["step_frac"]
    with pytest.raises(eye.ParameterError):
        eye.dfe_model_codes(missing, 48.0, model)
    with pytest.raises(eye.ParameterError):
        eye.dfe_margin(missing, 48.0, 40, 30, model=model)
    with pytest.raises(ValueError):
        eye.dfe_model_codes(params(), 48.0, made_eye(noise_v=0.025))


# Long channel
def test_long_channel_halves_beat_the_plain_eye():
    corner = params()
    corner["slicer"]["noise_mv"] = 1.0
    model = eye.StatisticalEye.from_channel(corner, 48.0, segments=channel.LONG_SEGMENTS)
    short = eye.StatisticalEye.from_channel(corner, 48.0)
    assert model.centre > short.centre + 450e-12
    h1 = np.interp(model.centre + UI, model.t, model.victim)
    assert 0.04 < h1 < 0.08

    codes = eye.dfe_model_codes(corner, 48.0, model)
    result = eye.conditional_eye(corner, 48.0, eye.vref_volts(corner, codes["vref_high_code"]),
                                 eye.vref_volts(corner, codes["vref_low_code"]), model=model)
    plain = eye.statistical_eye(corner, 48.0, eye.vref_volts(corner, codes["vref_code"]), model=model)
    assert result["height_mv"] > plain["height_mv"] + 40
    assert result["width_ps"] > plain["width_ps"] + 15
    assert result["separation_mv"] == pytest.approx(2 * codes["tap_mv"])
    assert 4 <= codes["tap_codes"] <= 7


# The model bench's DFE figures
def fake_bench(monkeypatch, margins):
    """Every run's DFE figures keyed by its pu code: (on, off, tap)."""
    class Byte:
        def __init__(self, params, segments):
            assert segments == channel.LONG_SEGMENTS
            self.slicers = type("Slicers", (), {"offset": np.zeros((8, 2)), "low_offset": np.ones((8, 2)),
                                                "skew": np.full(8, 2.0)})()

        def odt_ohm(self, code):
            return float(code)

        def sampling_ps(self, dqs_code):
            return np.full((8, 2), float(dqs_code))

    monkeypatch.setattr(bench.analog, "Byte", Byte)
    monkeypatch.setattr(bench.eye.StatisticalEye, "from_channel",
                        staticmethod(lambda params, odt, segments: (odt, segments)))

    def codes(params, odt, model):
        assert model == (odt, channel.LONG_SEGMENTS)
        return {"vref_code": 33, "vref_high_code": 39, "vref_low_code": 27, "tap_codes": margins[odt][2],
                "tap_mv": 0.0}

    def deskewed(params, odt, high, low, dqs, deskew, model, offsets_mv, skews_ps, low_offsets_mv, sample_ps):
        assert (high, low, dqs) == (40, 26, 12) and deskew == [30] * 16
        assert np.all(low_offsets_mv == 1.0) and np.all(skews_ps == 2.0) and np.all(sample_ps == 12.0)
        return {"margin_ps": margins[odt][0], "worst": {"bit": 1, "group": "rise", "half": "low", "code": 30}}

    monkeypatch.setattr(bench.eye, "dfe_model_codes", codes)
    monkeypatch.setattr(bench.eye, "dfe_deskew_margin", deskewed)
    monkeypatch.setattr(bench.eye, "dfe_off_margin", lambda params, odt, vref, dqs, **kw: {
        "margin_ps": margins[odt][1]})
    monkeypatch.setattr(bench.eye, "statistical_eye", lambda params, odt, vref, model=None: {"height_mv": -math.inf})
    monkeypatch.setattr(bench.eye, "conditional_eye", lambda params, odt, high, low, model=None: {"height_mv": 80.0})
    monkeypatch.setattr(bench.eye, "vref_volts", lambda params, code: code / 100)


def trained(pu_code, cycles=5000, **changes):
    codes = {"pu_code": pu_code, "vref_high_code": 40, "vref_low_code": 26, "dqs_code": 12,
             "deskew_codes": [30] * 16, "dfe": 1, "dfe_tap": 6, "skews_ps": [2.0] * 8,
             "training_cycles": cycles, "status": []}
    codes.update(changes)
    return codes


@pytest.mark.parametrize("order", [0, 1])
def test_bench_takes_the_worst_run_in_either_order(monkeypatch, order):
    fake_bench(monkeypatch, {40: (12.0, 3.0, 5), 50: (20.0, 1.0, 6)})
    runs = [trained(40, 5000), trained(50, 6000, status=[26])][::-1 if order else 1]
    out = bench.dfe_figures({}, {+1: runs[0], -1: runs[1]})
    assert out["dfe_margin_ps"] == 12.0
    assert out["dfe_off_margin_ps"] == 1.0
    assert out["dfe_gain_ps"] == 9.0
    assert out["dfe_start_tap_codes"] == 5
    assert out["dfe_off_eye_height_mv"] == 0.0
    assert out["dfe_eye_height_mv"] == 80.0
    assert out["dfe_training_us"] == pytest.approx(12.0)
    assert out["dfe_status_flags"] == 1


def test_bench_refuses_a_margin_that_is_not_a_number(monkeypatch):
    fake_bench(monkeypatch, {40: (math.nan, 3.0, 5), 50: (20.0, 1.0, 6)})
    with pytest.raises(ValueError):
        bench.dfe_figures({}, {+1: trained(40), -1: trained(50)})


@pytest.mark.parametrize("changes", [{"dfe": 0}, {"skews_ps": [0.0] * 8}, {"deskew_codes": None}])
def test_bench_refuses_codes_not_trained_with_the_dfe_on_the_model(monkeypatch, changes):
    fake_bench(monkeypatch, {40: (12.0, 3.0, 5), 50: (20.0, 1.0, 6)})
    run = trained(40, **changes)
    if changes.get("deskew_codes", 0) is None:
        del run["deskew_codes"]
    with pytest.raises(ValueError):
        bench.dfe_figures({}, {+1: run, -1: trained(50)})


# Plot and command line
def test_dfe_eye_plot_is_a_small_png(tmp_path):
    tap = 4 * LADDER_STEP
    model = made_eye(post_cursor=2 * tap, edge=40e-12, noise_v=1e-3)
    middle = VDDQ - AMPLITUDE / 2
    halves = eye.conditional_eye({}, 48.0, middle, middle - 2 * tap, model=model)
    plain = eye.statistical_eye({}, 48.0, middle - tap, model=model)
    path = eye.dfe_eye_plot(tmp_path / "dfe.png", plain, halves, "made-up pulse, model")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000
    broken = dict(halves, low=dict(halves["low"], upper_mv=halves["low"]["upper_mv"][:-1]))
    with pytest.raises(ValueError):
        eye.dfe_eye_plot(tmp_path / "broken.png", plain, broken, "broken")


def test_command_line_needs_a_code_or_the_dfe(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{}")
    with pytest.raises(SystemExit):
        eye.main([str(path)])
    path.write_text("{garbled")
    with pytest.raises(ValueError):
        eye.main([str(path), "--dfe"])
