import sys
import threading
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


def test_crossing_takes_its_own_conditions(tmp_path):
    crossing = spicerun.Context(folder=tmp_path / "vdd_low", corner="vdd_low", cells=[])
    text = crossing.header.read_text()
    assert "7nm_TT.pm" in text and ".param vdd=0.665" in text and ".param vddq=0.735" in text
    assert (crossing.params["vdd"], crossing.params["vddq"]) == (0.665, 0.735)
    cold = spicerun.Context(folder=tmp_path / "ss_cold", corner="ss_cold", cells=[])
    assert "7nm_SS.pm" in cold.header.read_text() and cold.params["temp"] == 0


def test_crossing_may_not_shadow_a_locked_corner(tmp_path, monkeypatch):
    table = tmp_path / "crossings.toml"
    table.write_text('[[crossing]]\nname = "ss"\nprocess = "ss"\nvdd = 0.7\ntemp = 0\n'
                     'params = { vddq = 0.7, rscale = 1.0, cscale = 1.0 }\n')
    monkeypatch.setattr(spicerun, "CROSSINGS", table)
    with pytest.raises(ValueError, match="locked corner"):
        spicerun.corners()


def test_unknown_corner_names_the_corners_and_leaves_no_folder(tmp_path):
    with pytest.raises(spicerun.UnknownCorner, match="tt, ss, ff"):
        spicerun.Context(folder=tmp_path / "xx", corner="xx", cells=[])
    assert not (tmp_path / "xx").exists()


def test_bench_context_takes_the_cells_from_the_arguments(tmp_path):
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["one", "two"])
    args, ctx = spicerun.bench_context(parser, ["two", "--corner", "ss", "--folder", str(tmp_path / "ss")],
                                       lambda args: ["slicer"] if args.bench == "two" else ["pad"])
    assert (args.bench, ctx.corner) == ("two", "ss")
    assert "subckt slicer" in ctx.netlist.read_text().lower()


@pytest.mark.parametrize("argv", [["--corner", "nokit", "--folder"], ["--folder"]])
def test_bench_context_refuses_an_unknown_or_missing_corner(tmp_path, capsys, argv):
    import argparse
    folder = tmp_path / "bad"
    with pytest.raises(SystemExit) as stop:
        spicerun.bench_context(argparse.ArgumentParser(), argv + [str(folder)], [], corner_required=True)
    assert stop.value.code == 2
    assert not folder.exists()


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


# run_parallel

def test_parallel_results_keep_the_order_of_the_jobs():
    jobs = [lambda value=value: value * value for value in (3, 1, 2)]
    assert spicerun.run_parallel(jobs, 2) == [9, 1, 4]


def test_parallel_never_exceeds_its_workers():
    lock = threading.Lock()
    running = [0]
    most = [0]
    both = threading.Barrier(2)

    def job():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        both.wait(timeout=10)
        with lock:
            running[0] -= 1

    spicerun.run_parallel([job] * 4, 2)
    assert most[0] == 2


def test_parallel_raises_the_first_failure_and_drops_later_jobs():
    started = []

    def fail(name):
        started.append(name)
        raise spicerun.SimulationError(name)

    jobs = [lambda: started.append("a") or "a", lambda: fail("b"), lambda: fail("c"),
            lambda: started.append("d")]
    with pytest.raises(spicerun.SimulationError, match="b"):
        spicerun.run_parallel(jobs, 1)
    assert started == ["a", "b"]


def test_parallel_refuses_a_bad_pool_or_job():
    with pytest.raises(ValueError):
        spicerun.run_parallel([lambda: 1], 4)
    with pytest.raises(ValueError):
        spicerun.run_parallel([lambda: 1], 0)
    with pytest.raises(TypeError):
        spicerun.run_parallel([lambda: 1, "rc"], 2)


def test_parallel_decks_run_in_their_own_folders(tmp_path):
    ctx = context(tmp_path)
    first, second = ctx.child("first"), ctx.child("second")
    slow = RC.replace("1k", "2k")
    logs = spicerun.run_parallel([lambda: first.run("rc", RC), lambda: second.run("rc", slow)], 2)
    taus = [spicerun.measures(log)["tau"] - 10.5e-12 for log in logs]
    assert taus == [pytest.approx(10e-12, abs=1e-12), pytest.approx(20e-12, abs=1e-12)]
    assert (tmp_path / "first" / "rc.sp").exists() and (tmp_path / "second" / "rc.sp").exists()
    assert first.header == ctx.header and first.corner == ctx.corner


# distinct_times

def test_repeated_times_are_dropped_with_their_samples():
    wave = {"time": np.array([0.0, 1e-12, 1e-12, 2e-12]), "out": np.array([0.0, 0.5, 0.6, 1.0])}
    clean = spicerun.distinct_times(wave)
    assert list(clean["time"]) == [0.0, 1e-12, 2e-12]
    assert list(clean["out"]) == [0.0, 0.5, 1.0]


def test_distinct_times_refuses_time_running_backwards():
    wave = {"time": np.array([0.0, 2e-12, 1e-12]), "out": np.zeros(3)}
    with pytest.raises(spicerun.SimulationError):
        spicerun.distinct_times(wave)
    with pytest.raises(KeyError):
        spicerun.distinct_times({"out": np.zeros(3)})


def test_a_relative_folder_still_finds_its_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    ctx = spicerun.Context(folder="relative", corner="tt", cells=[])
    assert ctx.folder.is_absolute()
    assert f".include {tmp_path / 'relative' / 'header.spice'}" in ctx.includes()


def test_wire_factor_reaches_every_deck(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    assert ctx.includes().startswith(".param wire=1\n")
    doubled = ctx.wired(2)
    assert doubled.includes().startswith(".param wire=2\n") and ctx.wire == 1
    assert doubled.child("inner").includes().startswith(".param wire=2\n")
    for bad in (0, -1, True, "2", float("nan")):
        with pytest.raises(ValueError):
            ctx.wired(bad)


# every deck runs, wherever it ran before

DECK = """one resistor divider
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.op
.control
run
print v(out)
wrdata {folder}/out.txt v(out)
.endc
.end
"""


def test_same_deck_in_two_contexts_runs_twice_each_in_its_own_folder(tmp_path, capsys):
    folders = [tmp_path / "first", tmp_path / "second"]
    for folder in folders:
        spicerun.run_deck(folder, "divider", DECK.format(folder=folder))
    lines = capsys.readouterr().err.splitlines()
    assert sum("of CPU" in line for line in lines) == 2
    for folder in folders:
        assert np.allclose(spicerun.read_wrdata(folder / "out.txt", ["out"])["out"], 0.5)
        assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "divider.log", "divider.sp", "out.txt"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["first", "second"]


def test_spiceinit_rewritten_side_by_side_is_never_seen_part_written(tmp_path):
    path = tmp_path / ".spiceinit"
    spicerun.write_whole(path, spicerun.SPICEINIT)
    stop = threading.Event()

    def rewrite():
        while not stop.is_set():
            spicerun.write_whole(path, spicerun.SPICEINIT)

    writers = [threading.Thread(target=rewrite) for _ in range(2)]
    for writer in writers:
        writer.start()
    try:
        seen = {path.read_text() for _ in range(3000)}
    finally:
        stop.set()
        for writer in writers:
            writer.join()
    assert seen == {spicerun.SPICEINIT}
    assert sorted(item.name for item in tmp_path.iterdir()) == [".spiceinit"]


def test_write_whole_replaces_the_old_text(tmp_path):
    path = tmp_path / "file.txt"
    spicerun.write_whole(path, "a longer first text\n")
    spicerun.write_whole(path, "short\n")
    assert path.read_text() == "short\n"
    assert [item.name for item in tmp_path.iterdir()] == ["file.txt"]


# ngspice's accounting

ACCOUNTING_LOG = """No. of Data Rows : 2749
Total elapsed time (seconds) = 0.018
Total iterations = 5499
Transient iterations = 5496
Circuit Equations = 4
Transient timepoints = 2749
Accepted timepoints = 2741
Rejected timepoints = 8
Total analysis time (seconds) = 0.0143686
Transient analysis time = 0.0142131
Transient load time = 0.00290164
Transient sync time = 0
Transient factor time = 0.000379751
Transient solve time = 0.000389047
Transient trunc time = 0.00147306
"""


def test_accounting_reads_each_line_of_rusage_all():
    found = spicerun.accounting(ACCOUNTING_LOG)
    assert found == {"timepoints": 2749, "accepted": 2741, "rejected": 8, "iterations": 5496,
                     "analysis_s": pytest.approx(0.0142131), "load_s": pytest.approx(0.00290164),
                     "factor_s": pytest.approx(0.000379751), "solve_s": pytest.approx(0.000389047),
                     "trunc_s": pytest.approx(0.00147306)}


@pytest.mark.parametrize("log", [
    ACCOUNTING_LOG.replace("Rejected timepoints = 8\n", ""),
    ACCOUNTING_LOG.replace("Transient load time = 0.00290164", "Transient load time = fast"),
    ACCOUNTING_LOG.replace("Accepted timepoints = 2741", "Accepted timepoints = 2741.5"),
    ACCOUNTING_LOG + "Transient timepoints = 12\n",
    "",
])
def test_accounting_missing_garbled_or_twice_fails(log):
    with pytest.raises(spicerun.SimulationError):
        spicerun.accounting(log)


def test_a_run_gives_its_log_with_its_cpu_and_accounting(tmp_path):
    ctx = context(tmp_path)
    log = ctx.run("rc", RC.replace("run\n", "run\nrusage all\n"))
    assert isinstance(log, str) and log.cpu_s >= 0
    assert spicerun.accounting(log)["timepoints"] > 30
    assert "deck rc accounting:" in spicerun.accounting_line("rc", log)
