"""Tests of the model records."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402
from test_model import ideal  # noqa: E402


def curves(cubic=0.0):
    vin = np.linspace(-0.015, 0.015, 121)
    di = 2 * vin / 250
    steered = np.linspace(-2.6e-4, 2.6e-4, 131)
    return {"transfer": {"vin": vin.tolist(), "di": di.tolist(), "di_out": steered.tolist(),
                         "vout": (0.5 + 2500 * steered + cubic * (steered * 250 / 2) ** 3).tolist()}}


def test_composed_gain_is_the_product():
    print("records: composing two linear stages")
    vin, vout = records.transfer(curves())
    slope, error, thd = records.linearity(vin, vout)
    assert abs(slope - 20) < 0.01
    assert error < 1e-9


def test_third_order_distortion():
    print("records: a cubic term worth -60 dBc at 200 mVpp")
    # 0.1 V of output is 5 mV of input; a cubic a x^3 gives HD3 = a A^2 / (4 gain) at amplitude A
    vin, vout = records.transfer(curves(cubic=80e-3 / 25e-6))
    slope, error, thd = records.linearity(vin, vout)
    assert abs(thd + 60) < 0.5


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.load(tmp_path, "tt")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.json").write_text("{not json")
    with pytest.raises(records.RecordError):
        records.load(tmp_path, "tt")
    record = {"corner": "ss_cold", "parameters": ideal().as_dict(),
              "curves": {"frequency": [1.0], "whole": [[1.0], [0.0]], **curves()}}
    (tmp_path / "tt" / "model.json").write_text(json.dumps(record))
    with pytest.raises(records.RecordError):
        records.load(tmp_path, "tt")
    # a run at gain 80 is refused, and so is one that names no range
    for gain_hi in (1, None):
        (tmp_path / "tt" / "model.json").write_text(json.dumps({**record, "corner": "tt", "gain_hi": gain_hi}))
        with pytest.raises(records.RecordError, match="gain_hi"):
            records.load(tmp_path, "tt")
    assert records.main([str(tmp_path), "--doc", str(tmp_path)]) == 1
