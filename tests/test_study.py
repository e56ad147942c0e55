import json
from pathlib import Path

import pytest

from moori import study
from moori.study import Job, StudyError

CASES = Path(__file__).parent / "cases" / "study"


# Printed figures

def test_lane_output_gives_its_figures():
    figures = study.parse_printed((CASES / "lane_stdout.txt").read_text())
    study.require(figures, study.NEEDED["lane"], "lane")
    assert figures["eye_height_mv"] == 57.9041
    assert figures["prbs_errors"] == 0
    assert figures["prbs_bits"] == 160
    assert figures["ck2_to_d_max_ps"] == 38.7719
    assert figures["code_me"] == -9


@pytest.mark.parametrize("name", ["lane_garbled_value.txt", "lane_nan.txt", "lane_stray_line.txt",
                                  "lane_twice.txt", "lane_cut.txt"])
def test_garbled_lane_output_fails(name):
    with pytest.raises(StudyError):
        study.parse_printed((CASES / name).read_text())


def test_lane_output_missing_a_figure_fails():
    figures = study.parse_printed((CASES / "lane_no_latency.txt").read_text())
    with pytest.raises(StudyError, match="latency_ui"):
        study.require(figures, study.NEEDED["lane"], "lane")


def test_deck_log_gives_the_wanted_figures():
    wanted = study.NEEDED["frontend"]
    figures = study.parse_log((CASES / "frontend_log.txt").read_text(), wanted)
    study.require(figures, wanted, "frontend")
    assert set(figures) == set(wanted)
    assert figures["peak_gain"] == pytest.approx(4.5368940147)
    assert figures["idle_residual_mv"] == pytest.approx(4.4432457713e-08)
    assert figures["stage2_tail_vds_mv"] == pytest.approx(293.391)


def test_deck_log_with_a_void_figure_fails():
    with pytest.raises(StudyError, match="noise_mv"):
        study.parse_log((CASES / "frontend_void.txt").read_text(), study.NEEDED["frontend"])


def test_deck_log_missing_a_figure_fails():
    wanted = study.NEEDED["frontend"]
    figures = study.parse_log((CASES / "frontend_no_gain.txt").read_text(), wanted)
    with pytest.raises(StudyError, match="peak_gain"):
        study.require(figures, wanted, "frontend")


# Jobs

def test_jobs_have_their_own_folders():
    jobs = study.wire_jobs() + study.tolerance_jobs()
    assert len(study.wire_jobs()) == 40
    assert len(study.tolerance_jobs()) == 10
    assert len({j.folder("/top") for j in jobs}) == len(jobs)


def test_lane_job_passes_load_and_stress():
    job = Job("lane", "ss", 0.30, (("duty", 0.45),), "duty_45")
    command = job.command("/top")
    assert command[1].endswith("benches/study.py") and command[2] == "lane"
    assert command[command.index("--corner") + 1] == "ss"
    assert command[command.index("--wire-ff") + 1] == "0.3"
    assert command[command.index("--duty") + 1] == "0.45"
    assert command[command.index("--folder") + 1] == "/top/lane_ss_w0.30_duty_45"


def test_offset_job_runs_one_worker_and_decks_have_no_command():
    command = Job("offset", "tt", 0.15).command("/top")
    assert command[command.index("--workers") + 1] == str(study.OFFSET_WORKERS)
    assert Job("slicer", "tt", 0.15).command("/top") is None
    with pytest.raises(StudyError):
        Job("timing", "tt", 0.15, (("duty", 0.45),)).command("/top")


def test_one_failed_run_fails_the_pool(monkeypatch):
    def fake(job, top, wanted=None):
        if job.corner == "ss":
            raise StudyError("crashed")
        return study.Result(job, "f", "c", {"x": 1.0})

    monkeypatch.setattr(study, "run_job", fake)
    jobs = [Job("slicer", c, 0.15) for c in ("tt", "ss", "ff")]
    with pytest.raises(StudyError, match="1 of 3 runs failed"):
        study.run_all(jobs, "/top", 2, report=lambda _: None)
    monkeypatch.setattr(study, "run_job", lambda job, top, wanted=None:
                        study.Result(job, "f", "c", {"x": 1.0}))
    assert len(study.run_all(jobs, "/top", 2, report=lambda _: None)) == 3


# Result files and the page

def value(bench, key, corner, wire_ff):
    """A distinct figure for every place, so a mixed-up column shows."""
    place = study.CORNERS.index(corner)
    if key == "eye_height_mv":
        return (50.0 if wire_ff < 0.2 else 45.0) + place
    return 10.0 * (place + 1) + study.NEEDED[bench].index(key) + (5.0 if wire_ff > 0.2 else 0.0)


def make_wire():
    runs = []
    for bench in study.BENCHES:
        for corner in study.CORNERS:
            for wire_ff in study.LOADS_FF:
                figures = {k: value(bench, k, corner, wire_ff) for k in study.NEEDED[bench]}
                if bench == "timing":
                    figures.update(select_to_retimer_setup_ps=20.0, demux_to_logic_setup_ps=12.0,
                                   select_to_retimer_hold_ps=7.0, demux_to_logic_hold_ps=9.0)
                runs.append({"bench": bench, "corner": corner, "wire_ff": wire_ff, "tag": "",
                             "folder": f"build/study/{bench}_{corner}", "figures": figures})
    return {"runs": runs}


def make_tolerances():
    runs = []
    for job in study.tolerance_jobs():
        errors = 3.0 if job.tag == "duty_45" and job.corner == "ss" else 0.0
        runs.append({"bench": "lane", "corner": job.corner, "wire_ff": job.wire_ff,
                     "tag": job.tag, "folder": "f",
                     "figures": {"prbs_errors": errors, "prbs_bits": 160.0,
                                 "eye_height_mv": 40.5, "eye_width_ui": 0.41,
                                 "latency_ui": 14.05 if job.tag == "duty_55" else 13.95}})
    return {"runs": runs}


def table_rows(text):
    """Rows of a list-table as lists of cells."""
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("* - "):
            rows.append([line[4:]])
        elif line.startswith("- ") and rows:
            rows[-1].append(line[2:])
    return rows


def test_table_gives_both_loads_and_the_change():
    rows = table_rows(study.wire_table(make_wire(), "lane"))
    assert rows[0] == ["figure", "from", "corner", "0.15 fF", "0.30 fF", "change"]
    eye = [r for r in rows if r[0] == "inner eye height (mV)"]
    assert [r[2] for r in eye] == list(study.CORNERS)
    assert eye[2] == ["inner eye height (mV)", "schematic", "ss", "52.0", "47.0", "-5.0"]
    errors = [r for r in rows if r[0] == "PRBS7 errors"][0]
    assert errors[3:] == ["10", "15", "+5"]
    model = [r for r in rows if r[0] == "model eye height (mV)"][0]
    assert model[1] == "model"


def test_timing_table_takes_the_worst_stage_in_either_order():
    wire = make_wire()
    rows = table_rows(study.wire_table(wire, "timing"))
    setup = [r for r in rows if r[0] == "worst setup margin (ps)"][0]
    hold = [r for r in rows if r[0] == "worst hold margin (ps)"][0]
    assert setup[3] == "12.0" and hold[3] == "7.0"
    for run in wire["runs"]:
        if run["bench"] == "timing":
            run["figures"].update(select_to_retimer_setup_ps=11.0, demux_to_logic_hold_ps=6.5)
    rows = table_rows(study.wire_table(wire, "timing"))
    assert [r for r in rows if r[0] == "worst setup margin (ps)"][0][3] == "11.0"
    assert [r for r in rows if r[0] == "worst hold margin (ps)"][0][3] == "6.5"


def test_timing_without_stage_margins_fails():
    wire = make_wire()
    for run in wire["runs"]:
        if run["bench"] == "timing":
            run["figures"] = {k: v for k, v in run["figures"].items() if "_setup_" not in k}
    with pytest.raises(StudyError, match="setup"):
        study.wire_table(wire, "timing")


@pytest.mark.parametrize("change", ["drop", "nan", "duplicate", "no_run"])
def test_page_with_a_hole_fails(change):
    wire = make_wire()
    target = next(r for r in wire["runs"] if r["bench"] == "offset" and r["corner"] == "ss_cold"
                  and r["wire_ff"] == 0.30)
    if change == "drop":
        del target["figures"]["residual_mv"]
    elif change == "nan":
        target["figures"]["residual_mv"] = float("nan")
    elif change == "duplicate":
        wire["runs"].append(dict(target))
    else:
        wire["runs"].remove(target)
    with pytest.raises(StudyError):
        study.wire_page(wire, make_tolerances())


def test_tolerance_run_without_latency_fails():
    tolerances = make_tolerances()
    del tolerances["runs"][3]["figures"]["latency_ui"]
    with pytest.raises(StudyError, match="latency_ui"):
        study.wire_page(make_wire(), tolerances)


def test_page_without_a_tolerance_run_fails():
    tolerances = make_tolerances()
    tolerances["runs"] = [r for r in tolerances["runs"] if r["tag"] != "ripple_20mvpp"
                          or r["corner"] != "ff"]
    with pytest.raises(StudyError, match="ripple"):
        study.wire_page(make_wire(), tolerances)


def test_page_holds_every_table_and_the_tolerances():
    text = study.wire_page(make_wire(), make_tolerances())
    assert text.startswith(".. Generated by make wire-study (benches/study.py)")
    assert text.count(".. list-table::") == len(study.BENCHES) + 1
    assert "moves the inner eye height by -5.0 mV, the timing margin by +5.0 ps" in text
    assert "the lane made errors: 15 in 16 bits at tt" in " ".join(text.split())
    rows = table_rows(text.split("Tolerance runs")[1])
    assert rows[0] == ["condition", "corner", "errors", "bits", "eye height (mV)",
                       "eye width (UI)", "latency (UI)"]
    duty = [r for r in rows if r[0] == "clock duty 45 %" and r[1] == "ss"][0]
    assert duty[2:] == ["3", "160", "40.5", "0.410", "13.95"]
    duty = [r for r in rows if r[0] == "clock duty 55 %" and r[1] == "ss"][0]
    assert duty[6] == "14.05"
    nominal = [r for r in rows if r[0] == "nominal" and r[1] == "ff"][0]
    assert nominal[2:5] == ["40", "41", "53.0"]
    assert len(rows) == 1 + 2 * (1 + len(study.TOLERANCES))


def test_result_files_round_trip_and_bad_files_fail(tmp_path):
    result = study.Result(Job("slicer", "tt", 0.30), "build/study/x", "ngspice",
                          {"resolve_ps": 31.0})
    path = study.write_results(tmp_path / "wire.json", [result], "wire-load study", "make")
    data = study.read_results(path)
    assert study.find_run(data, "slicer", "tt", 0.30)["figures"]["resolve_ps"] == 31.0
    with pytest.raises(StudyError):
        study.find_run(data, "slicer", "tt", 0.15)
    with pytest.raises(StudyError):
        study.read_results(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"runs\": [")
    with pytest.raises(StudyError):
        study.read_results(tmp_path / "bad.json")
    (tmp_path / "list.json").write_text(json.dumps([1, 2]))
    with pytest.raises(StudyError):
        study.read_results(tmp_path / "list.json")


def test_change_keeps_its_sign_and_drops_it_at_zero():
    row = study.Row("lane", "eye_height_mv", "eye", "schematic")
    assert study._change(row, 50.0, 45.0) == "-5.0"
    assert study._change(row, 45.0, 50.0) == "+5.0"
    assert study._change(row, 45.0, 45.01) == "0.0"
    tiny = study.Row("frontend", "idle_residual_mv", "idle", "schematic", "{:.2g}")
    assert study._change(tiny, 4.4e-8, 6.6e-8) == "+2.2e-08"
