"""Writes words_digest.json, the SHA-256 of AnalogSide's words over fixed runs.

The digest pins every bit, edge, level and instant that the logic bench takes from the model,
so that a change meant only to make the model faster can be checked against it.

Usage: build/venv/bin/python tests/cases/model/words_digest.py
"""

import hashlib
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from moori import model  # noqa: E402

HERE = Path(__file__).resolve().parent
PARAMS = ROOT / "tests" / "cases" / "logic" / "tt.json"


def params():
    found = model.ModelParams.from_json(PARAMS)
    found.cal_leak = 1e-2
    return found


def clocked_run(sj_uipp, calls=1500):
    # Codes jump, the data code walks, and the batch size, cal_short, polarity and pattern
    # change along the way
    side = model.AnalogSide(params(), clock_phase_s=15e-12, ppm=200.0, sj_uipp=sj_uipp,
                            sj_hz=4e5 if sj_uipp else 0.0, rj_ps=1.0)
    rng = np.random.default_rng(5)
    codes = {"pe": 1, "me": 6, "po": 7, "mo": -10, "ed": 3}
    data, out = 10, []
    for n in range(calls):
        if n % 37 == 0:
            codes = {s: int(rng.integers(-64, 64)) for s in codes}
        data = (data + int(rng.integers(-1, 2))) % 64
        edge = (data + 16 + int(rng.integers(-2, 3))) % 64
        count = 4 if n % 11 else int(rng.integers(1, 5))
        if n == 900:
            side.swapped = True
        made = side.words(count, codes, int(n < 300), data, edge)
        out.append([made, side.last_input_mv.tolist(), side.last_edge_mv.tolist(),
                    side.last_instants_s.tolist(), side.last_phase_s.tolist(),
                    side.first_phase_s()])
        if n == 1200:
            side.switch_pattern("prbs7", shift=64)
    return out


def plain_run(words=6000):
    side = model.AnalogSide(params(), stuck={"me": [3, 4]})
    rng = np.random.default_rng(6)
    codes = {"pe": 1, "me": 6, "po": 7, "mo": -10}
    out = []
    for n in range(words):
        if n % 37 == 0:
            codes = {s: int(rng.integers(-64, 64)) for s in codes}
        out.append([side.word(codes, int(n % 500 < 100)), side.last_input_mv.tolist()])
    return out


def digests():
    runs = {"clocked": clocked_run(0.0), "jittered": clocked_run(2.5), "plain": plain_run()}
    return {name: hashlib.sha256(json.dumps(run).encode()).hexdigest() for name, run in runs.items()}


if __name__ == "__main__":
    data = {"generated_by": "tests/cases/model/words_digest.py", "sha256": digests()}
    (HERE / "words_digest.json").write_text(json.dumps(data, indent=1) + "\n")
