from pathlib import Path

import pytest

from moori import bench, measure, spice


@pytest.fixture
def outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)


def _draws(parser):
    parser.add_argument("--draws", type=int, default=4)


def test_bench_main_runs_the_corner_with_its_overrides(outside_signoff, tmp_path, capsys):
    seen = {}

    def figures_of(corner, folder, args, overrides):
        seen.update(name=corner.name, vdd=corner.vdd, folder=folder, overrides=overrides,
                    draws=args.draws)
        return {"margin_ps": 12.5, "slack_ps": -3.0}

    argv = ["--corner", "ss", "--folder", str(tmp_path), "--draws", "7", "--process", "FF",
            "--vdd", "0.6"]
    assert bench.bench_main("trial", figures_of, argv, options=_draws) == 0
    assert seen == {"name": "ss", "vdd": 0.6, "folder": tmp_path,
                    "overrides": {"process": "FF", "vdd": 0.6}, "draws": 7}
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["margin_ps = 12.5", "slack_ps = -3"]
    assert len(lines) == 3 and lines[2].startswith("cpu_s = ")


def test_bench_main_folder_comes_from_signoff_then_the_option(outside_signoff, monkeypatch,
                                                               tmp_path):
    folders = []

    def figures_of(corner, folder, args, overrides):
        folders.append(folder)
        return {}

    bench.bench_main("trial", figures_of, ["--corner", "ff"])
    bench.bench_main("trial", figures_of, ["--folder", str(tmp_path / "own")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    bench.bench_main("trial", figures_of, ["--folder", str(tmp_path / "own")])
    assert folders == [Path(bench.ROOT) / "build" / "trial" / "ff", tmp_path / "own",
                       tmp_path / "signoff"]


def test_bench_main_takes_the_corner_from_signoff(outside_signoff, monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* signoff ss_cold\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    seen = []

    def figures_of(corner, folder, args, overrides):
        seen.append((corner.name, corner.header, corner.vdd))
        return {}

    assert bench.bench_main("trial", figures_of, ["--folder", str(tmp_path)]) == 0
    assert seen == [("ss_cold", "* signoff ss_cold\n", 0.665)]


def test_bench_main_reports_a_failure(outside_signoff, tmp_path, capsys):
    def refuse(args):
        raise spice.SimulationError("--draws must be at least 1")

    def fails(corner, folder, args, overrides):
        raise measure.MeasurementError("no edge")

    def never(corner, folder, args, overrides):
        raise AssertionError("ran after a failed check")

    folder = ["--folder", str(tmp_path)]
    assert bench.bench_main("trial", never, folder, options=_draws, check=refuse) == 1
    assert "trial failed: --draws must be at least 1" in capsys.readouterr().err
    assert bench.bench_main("trial", never, folder + ["--corner", "nokit"]) == 1
    assert "trial failed: 'nokit'" in capsys.readouterr().err
    assert bench.bench_main("trial", fails, folder, errors=(measure.MeasurementError,)) == 1
    assert "trial failed: no edge" in capsys.readouterr().err
    assert capsys.readouterr().out == ""
    with pytest.raises(measure.MeasurementError):
        bench.bench_main("trial", fails, folder)
