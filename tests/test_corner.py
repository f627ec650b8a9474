import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import corner  # noqa: E402
import spicerun  # noqa: E402

LEG = 7 * 34.0  # one leg of a 34 ohm driver


def legs(pu_code_ohm, pd_code_ohm, code=10):
    """Leg tables at exactly 34 ohm of driver, except at CODE."""
    pu, pd = [LEG] * 32, [LEG] * 32
    pu[code], pd[code] = pu_code_ohm, pd_code_ohm
    return {"legs": {"pu_ohm": pu, "pd_ohm": pd}}


def test_driver_error_known_answer():
    assert corner.driver_error(legs(LEG * 1.1, LEG), {"pu_code": 10, "pd_code": 10}) == pytest.approx(0.1, abs=1e-12)
    assert corner.driver_error(legs(LEG, LEG * 0.8), {"pu_code": 10, "pd_code": 10}) == pytest.approx(0.2, abs=1e-12)
    assert corner.driver_error(legs(LEG * 1.2, LEG), {"pu_code": 3, "pd_code": 3}) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("pu, pd", [(1.05, 0.9), (0.9, 1.05)])
def test_driver_error_takes_the_worse_side_in_either_order(pu, pd):
    assert corner.driver_error(legs(LEG * pu, LEG * pd), {"pu_code": 10, "pd_code": 10}) == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("codes", [{"pu_code": 10}, {"pu_code": 10, "pd_code": 32}, {"pu_code": -1, "pd_code": 10},
                                   {"pu_code": 10, "pd_code": 2.0}, {"pu_code": True, "pd_code": 10}])
def test_driver_error_refuses_missing_or_garbled_codes(codes):
    with pytest.raises((KeyError, ValueError)):
        corner.driver_error(legs(LEG, LEG), codes)


@pytest.mark.parametrize("plus_first", [True, False])
def test_both_signs_run_on_the_worse_calibration(tmp_path, monkeypatch, plus_first):
    params = legs(LEG * 1.08, LEG * 0.97, code=12) | {"corner": "tt"}
    params["legs"]["pu_ohm"][13] = LEG * 1.01
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    good, bad = {"pu_code": 13, "pd_code": 10}, {"pu_code": 12, "pd_code": 10}
    answers = {+3.0: good, -3.0: bad} if plus_first else {+3.0: bad, -3.0: good}
    asked = []
    monkeypatch.setattr(corner, "train", lambda params_path, folder, offset, zq_only, options:
                        asked.append((zq_only, options)) or answers[offset])
    chosen, runs = corner.train_both_signs(path, tmp_path, zq_only=plus_first, options=("--dfe",))
    assert asked == [(plus_first, ("--dfe",))] * 2
    assert chosen == bad
    assert runs == {+1: answers[+3.0], -1: answers[-3.0]}


def test_train_fails_when_the_runner_fails(tmp_path, monkeypatch):
    script = tmp_path / "train.py"
    script.write_text("import sys\nsys.exit(1)\n")
    monkeypatch.setattr(corner, "TRAIN", script)
    with pytest.raises(spicerun.SimulationError):
        corner.train(tmp_path / "params.json", tmp_path / "run")


def test_train_reads_the_codes_the_runner_wrote(tmp_path, monkeypatch):
    script = tmp_path / "train.py"
    script.write_text("import argparse, json\n"
                      "p = argparse.ArgumentParser(); p.add_argument('--params'); p.add_argument('--out')\n"
                      "p.add_argument('--offset-lsb'); p.add_argument('--folder'); p.add_argument('--zq-only', action='store_true')\n"
                      "a = p.parse_args()\n"
                      "json.dump({'status': '', 'pu_code': 7, 'offset': float(a.offset_lsb), 'zq_only': a.zq_only},"
                      " open(a.out, 'w'))\n")
    monkeypatch.setattr(corner, "TRAIN", script)
    codes = corner.train(tmp_path / "params.json", tmp_path / "run", offset_lsb=-3.0, zq_only=True)
    assert codes == {"status": "", "pu_code": 7, "offset": -3.0, "zq_only": True}


def test_train_passes_its_options_to_the_runner(tmp_path, monkeypatch):
    script = tmp_path / "train.py"
    script.write_text("import argparse, json\n"
                      "p = argparse.ArgumentParser(); p.add_argument('--params'); p.add_argument('--out')\n"
                      "p.add_argument('--offset-lsb'); p.add_argument('--folder'); p.add_argument('--channel')\n"
                      "p.add_argument('--dfe', action='store_true')\n"
                      "a = p.parse_args()\n"
                      "json.dump({'status': '', 'channel': a.channel, 'dfe': a.dfe}, open(a.out, 'w'))\n")
    monkeypatch.setattr(corner, "TRAIN", script)
    codes = corner.train(tmp_path / "params.json", tmp_path / "run", options=("--channel", "long", "--dfe"))
    assert codes == {"status": "", "channel": "long", "dfe": True}


def complete():
    return {"legs": {"pu_ohm": [240.0]}, "slicer": {"offset_sigma_mv": 6.7, "offsets_mv": [[1.5, -2.0] for _ in range(8)]},
            "vref": {"step_mv": 9.0},
            "strobe": {"step_ps": [3.0, 3.5], "source": "a name"},
            "deskew": {"rise_ps": [20.0 + 3.0 * code for code in range(64)],
                       "fall_ps": [21.0 + 3.0 * code for code in range(64)], "step_ps": 3.0}}


def test_conditions_name_the_corner():
    ctx = spicerun.Context.__new__(spicerun.Context)
    ctx.corner, ctx.params = "ss", {"vdd": 0.665, "vddq": 0.665, "temp": 100, "rscale": 1.15, "cscale": 1.15, "x": 1}
    assert corner.conditions(ctx) == {"corner": "ss", "vdd": 0.665, "vddq": 0.665, "temp": 100,
                                      "rscale": 1.15, "cscale": 1.15}


def test_check_passes_complete_parameters():
    assert corner.check(complete()) == complete()


@pytest.mark.parametrize("garble", [
    lambda p: p.pop("vref"),
    lambda p: p["legs"]["pu_ohm"].append(math.nan),
    lambda p: p["strobe"]["step_ps"].append(None),
    lambda p: p["slicer"].update(offset_sigma_mv=True),
    lambda p: p["slicer"]["offsets_mv"][3].__setitem__(1, math.nan),
    lambda p: p.pop("deskew"),
    lambda p: p["deskew"].pop("fall_ps"),
    lambda p: p["deskew"]["rise_ps"].pop(),
    lambda p: p["deskew"]["fall_ps"].__setitem__(33, 100.0),
])
def test_check_refuses_missing_or_garbled_parameters(garble):
    params = complete()
    garble(params)
    with pytest.raises(ValueError):
        corner.check(params)


def test_both_signs_train_with_the_measured_offsets(tmp_path, monkeypatch):
    params = legs(LEG * 1.08, LEG * 0.97, code=12) | {"corner": "tt"}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    asked = []
    monkeypatch.setattr(corner, "train", lambda params_path, folder, offset, zq_only, options: asked.append(offset)
                        or {"pu_code": 12, "pd_code": 10, "offset": offset})
    _, runs = corner.train_both_signs(path, tmp_path, (1.2, -0.4))
    assert sorted(asked) == [-0.4, 1.2]
    assert (runs[+1]["offset"], runs[-1]["offset"]) == (1.2, -0.4)


@pytest.mark.parametrize("offsets", [(1.0,), (1.0, -1.0, 0.5), (float("nan"), -1.0), ("one", -1.0)])
def test_both_signs_refuse_garbled_offsets(tmp_path, offsets):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(legs(LEG, LEG) | {"corner": "tt"}))
    with pytest.raises((ValueError, TypeError)):
        corner.train_both_signs(path, tmp_path, offsets)
