import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


class FakeByte:
    def __init__(self, params, skews_ps=None):
        self.slicers = type("Slicers", (), {"offset": [0.0] * 16, "skew": [0.0] * 16})()
        self.skews_ps = skews_ps

    def odt_ohm(self, code):
        return 48.0

    def sampling_ps(self, dqs_code):
        return [[float(dqs_code)] * 2] * 8


@pytest.fixture
def fake_model(monkeypatch, tmp_path):
    """The model's eye and timing margin replaced by fixed answers keyed by the DQS code."""
    margins = {}
    monkeypatch.setattr(bench.analog, "Byte", FakeByte)
    monkeypatch.setattr(bench.eye.StatisticalEye, "from_channel", staticmethod(lambda params, odt: "eye"))
    monkeypatch.setattr(bench.eye, "timing_margin", lambda params, odt, vref, dqs, **kw: {
        "margin_ps": margins[dqs], "vref_mv": 350.0, "worst": {"bit": dqs % 8, "group": "rise"},
        "assumed": {"jitter_ps_rms": 1.7}})
    monkeypatch.setattr(bench.eye, "statistical_eye", lambda params, odt, vref, model=None: {
        "height_mv": 200.0, "width_ps": 80.0, "assumed": {"slicer_noise_mv_rms": 2.0, "jitter_ps_rms": 1.7}})
    monkeypatch.setattr(bench.eye, "margin_mid_code", lambda params, odt, vref, dqs, **kw: {
        "margin_ps": margins[dqs] - 30.0 if kw["skews_ps"] == list(bench.dram.BIT_SKEWS_PS) else math.nan})

    def deskewed(params, odt, vref, dqs, codes, **kw):
        assert kw["skews_ps"] == list(bench.dram.BIT_SKEWS_PS)
        moved = kw.get("sample_ps") is not None and kw["sample_ps"][0][0] == float(dqs)
        return {"margin_ps": margins[dqs] + codes[0] - (0.0 if moved else 100.0),
                "worst": {"bit": codes[1], "group": "fall", "code": codes[0]}}

    monkeypatch.setattr(bench.eye, "deskew_margin", deskewed)
    monkeypatch.setattr(bench.eye, "bathtub_plot", lambda *args: None)
    monkeypatch.setattr(bench.zq, "short_zq_ns", lambda params, offset: 50.0 + offset)
    return margins


def runs(first, second):
    mid = [32] * 16
    return {+1: {"training_cycles": first[0], "dqs_code": first[1], "pu_code": 12, "vref_code": 33,
                 "deskew_codes": mid},
            -1: {"training_cycles": second[0], "dqs_code": second[1], "pu_code": 12, "vref_code": 33,
                 "deskew_codes": mid}}


@pytest.mark.parametrize("order", [0, 1])
def test_figures_take_the_worst_run_in_either_order(fake_model, tmp_path, order):
    fake_model.update({20: 40.0, 21: 55.0})
    pair = [(4000, 20), (3000, 21)]
    if order:
        pair.reverse()
    out = bench.figures({"corner": "tt"}, runs(*pair), tmp_path)
    assert out["margin_ps"] == 40.0
    assert out["margin_bit"] == 20 % 8
    assert out["training_us"] == pytest.approx(8.0, abs=1e-12)
    assert out["short_zq_ns"] == pytest.approx(53.0, abs=1e-12)
    assert (out["eye_height_1e12_mv"], out["eye_width_1e12_ps"], out["noise_mv_rms"]) == (200.0, 80.0, 2.0)


def test_figures_refuse_a_margin_that_is_not_a_number(fake_model, tmp_path):
    fake_model.update({20: math.nan, 21: 55.0})
    with pytest.raises(ValueError):
        bench.figures({"corner": "tt"}, runs((4000, 20), (3000, 21)), tmp_path)


def test_figures_refuse_a_run_without_its_cycle_count(fake_model, tmp_path):
    fake_model.update({20: 40.0, 21: 55.0})
    broken = runs((4000, 20), (3000, 21))
    del broken[-1]["training_cycles"]
    with pytest.raises(KeyError):
        bench.figures({"corner": "tt"}, broken, tmp_path)


def test_unknown_corner_exits_with_the_list(capsys):
    with pytest.raises(SystemExit) as exit_info:
        bench.main(["--corner", "nokit_corner"])
    assert exit_info.value.code == 2
    assert "tt, ss, ff" in capsys.readouterr().err


def with_deskew(first, second):
    both = runs((4000, 20), (3000, 21))
    both[+1]["deskew_codes"] = first
    both[-1]["deskew_codes"] = second
    return both


@pytest.mark.parametrize("order", [0, 1])
def test_deskew_margin_takes_the_worst_run_in_either_order(fake_model, tmp_path, order):
    fake_model.update({20: 40.0, 21: 55.0})
    # 40 + 30 against 55 + 10: the run at DQS code 21 is worse with deskew
    first, second = [30, 3] + [32] * 14, [10, 6] + [32] * 14
    both = with_deskew(first, second)
    if order:
        both = {+1: both[-1], -1: both[+1]}
    out = bench.figures({"corner": "tt"}, both, tmp_path)
    assert out["deskew_margin_ps"] == 65.0
    assert out["deskew_margin_bit"] == 6
    assert out["margin_mid_code_ps"] == 10.0
    assert out["margin_ps"] == 40.0


def test_missing_deskew_codes_fail(fake_model, tmp_path):
    fake_model.update({20: 40.0, 21: 55.0})
    both = with_deskew([30, 3] + [32] * 14, [10, 6] + [32] * 14)
    del both[-1]["deskew_codes"]
    with pytest.raises(ValueError):
        bench.figures({"corner": "tt"}, both, tmp_path)


def test_codes_trained_on_other_skews_fail(fake_model, tmp_path):
    fake_model.update({20: 40.0, 21: 55.0})
    both = with_deskew([30, 3] + [32] * 14, [10, 6] + [32] * 14)
    both[+1]["skews_ps"] = list(bench.dram.BIT_SKEWS_PS)
    assert bench.figures({"corner": "tt"}, both, tmp_path)["deskew_margin_ps"] == 65.0
    both[-1]["skews_ps"] = [0.0] * 8
    with pytest.raises(ValueError):
        bench.figures({"corner": "tt"}, both, tmp_path)
