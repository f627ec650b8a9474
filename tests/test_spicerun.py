import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import spicerun  # noqa: E402

RC = """rc step
V1 in 0 PWL(0 0 10p 0 11p 1)
R1 in out 1k
C1 out 0 10f
.tran 1p 60p
.control
run
meas tran tau when v(out)=0.6321 rise=1
wrdata rc.txt v(out)
.endc
.end
"""


def context(tmp_path):
    return spicerun.Context(folder=tmp_path, corner="tt", cells=[])


def test_rc_step_known_answer(tmp_path):
    ctx = context(tmp_path)
    log = ctx.run("rc", RC)
    tau = spicerun.measures(log)["tau"]
    assert tau - 10.5e-12 == pytest.approx(10e-12, abs=1e-12)
    wave = spicerun.read_wrdata(tmp_path / "rc.txt", ["out"])
    assert wave["out"][-1] == pytest.approx(1 - np.exp(-4.95), abs=0.02)


def test_header_follows_the_corner(tmp_path):
    slow = spicerun.Context(folder=tmp_path / "ss", corner="ss", cells=[])
    text = slow.header.read_text()
    assert "7nm_SS.pm" in text and ".temp 100" in text and "rscale=1.15" in text
    with pytest.raises(KeyError):
        spicerun.Context(folder=tmp_path / "bad", corner="nokit", cells=[])


def test_unknown_corner_names_the_corners_and_leaves_no_folder(tmp_path):
    with pytest.raises(spicerun.UnknownCorner, match="tt, ss, ff"):
        spicerun.Context(folder=tmp_path / "xx", corner="xx", cells=[])
    assert not (tmp_path / "xx").exists()


def test_each_deck_prints_its_start_and_end(tmp_path, capsys):
    context(tmp_path).run("rc", RC)
    lines = capsys.readouterr().err.splitlines()
    assert any("deck rc started" in line for line in lines)
    assert any("deck rc ended" in line for line in lines)


def test_missing_cell_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        spicerun.Context(folder=tmp_path, corner="tt", cells=["no_such_block"])


def test_ngspice_error_raises(tmp_path):
    ctx = context(tmp_path)
    with pytest.raises(spicerun.SimulationError):
        ctx.run("bad", RC.replace("R1 in out 1k", "X1 in out no_such_subckt"))


def test_transient_without_data_raises(tmp_path):
    ctx = context(tmp_path)
    with pytest.raises(spicerun.SimulationError):
        ctx.run("empty", RC.replace("run\n", ""))


def test_waveform_file_checks(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(tmp_path / "missing.txt", ["out"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-12 2\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(garbled, ["out", "in"])
    words = tmp_path / "words.txt"
    words.write_text("0 0.1\n1e-12 nonsense\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(words, ["out"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("2e-12 0.1\n1e-12 0.2\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(backwards, ["out"])
    nan = tmp_path / "nan.txt"
    nan.write_text("0 nan\n1e-12 2\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(nan, ["out"])
