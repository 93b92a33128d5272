# Crossing configuration tests

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "crossings.py"
MOS = ["sf_cold", "fs_hot"]
PASSIVE = ["ff_cold_rc_high", "ff_hot_rc_high", "ss_cold_rc_low", "ss_hot_rc_low"]


def write_config(tmp_path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), "--config-only", "--folder", str(tmp_path), *extra],
                            cwd=ROOT, capture_output=True, text=True)
    return result, tmp_path / "crossings.toml"


def project_rows():
    project = tomllib.loads((ROOT / "signoff" / "tiara_bioz.toml").read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    return {row["name"]: row for row in limits["spec"] + project.get("spec", [])}, limits


def test_corners_are_the_crossings(tmp_path):
    result, path = write_config(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "wrote" in result.stdout
    corners = {corner["name"]: corner for corner in tomllib.loads(path.read_text())["corner"]}
    assert list(corners) == MOS + PASSIVE
    assert (corners["sf_cold"]["process"], corners["sf_cold"]["vdd"], corners["sf_cold"]["temp"]) == ("sf", 1.7, 0)
    assert (corners["fs_hot"]["process"], corners["fs_hot"]["vdd"], corners["fs_hot"]["temp"]) == ("fs", 1.7, 70)
    assert "res" not in corners["sf_cold"] and "res" not in corners["fs_hot"]
    for name in PASSIVE:
        wanted = ("ff", 1.9, "high") if name.startswith("ff") else ("ss", 1.7, "low")
        assert (corners[name]["process"], corners[name]["vdd"], corners[name]["res"], corners[name]["cap"]) == (*wanted, wanted[2])
    _, limits = project_rows()
    assert not set(corners) & {corner["name"] for corner in limits["corner"]}


def test_rows_keep_their_limits(tmp_path):
    _, path = write_config(tmp_path)
    configuration = tomllib.loads(path.read_text())
    originals, _ = project_rows()
    rows = {row["name"]: row for row in configuration["spec"]}
    assert {"function", "function_typical", "thd_100k", "model_agreement"}.isdisjoint(rows)
    assert {bench["name"] for bench in configuration["bench"]}.isdisjoint({"main", "thd", "logic", "flow"})
    for name, row in rows.items():
        if name in originals and name != "supply_current":
            assert (row.get("min"), row.get("max")) == (originals[name].get("min"), originals[name].get("max")), name
    assert "min" not in rows["supply_current"] and "max" not in rows["supply_current"]
    assert rows["gain_100k_mismatch"]["samples"] == 30 and rows["gain_100k_mismatch"]["corners"] == MOS
    assert rows["cmrr_100k_mismatch"]["samples"] == 30 and rows["cmrr_100k_mismatch"]["corners"] == MOS
    assert "samples" not in rows["output_offset"]
    assert rows["gain_100k"]["corners"] == MOS + PASSIVE
    assert rows["line_rejection_carrier"]["corners"] == MOS + PASSIVE
    assert rows["psrr_10k"]["corners"] == MOS


def test_signoff_reads_it(tmp_path):
    _, path = write_config(tmp_path)
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_missing_project_fails(tmp_path):
    result, path = write_config(tmp_path, "--project", str(tmp_path / "missing.toml"))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not path.exists()


# Rows at gain 80 as the project writes them, added to a copy of the configuration
GAIN_80_ROWS = '''
[[spec]]
name = "gain_100k_gain80"
figure = "ac.gain_100k"
min = 78.4
max = 81.6
unit = "V/V"
at = {gain_hi = [1]}

[[spec]]
name = "cmrr_100k_mismatch_gain80"
figure = "cmrr.cmrr_100k_db"
min = 65
unit = "dB"
samples = 30
corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
reason = "worst of the mismatch run"
at = {gain_hi = [1], larger_on_inp = [0, 1]}

[[spec]]
name = "thd_gain80"
figure = "thd.thd_dbc"
max = -60
unit = "dBc"
at = {gain_hi = [1]}
'''


def project_with(tmp_path, rows, keep_own_rows=True):
    text = (ROOT / "signoff" / "tiara_bioz.toml").read_text()
    if not keep_own_rows:
        text = text.split("[[spec]]")[0]

    # Leave out the project's own gain-80 rows, so that only the rows given here run at gain 80
    blocks = text.split("\n[[")
    text = "\n[[".join(block for block in blocks if not re.search(r'^name = "\w+_gain80"$', block, re.M)
                        or not block.startswith("spec]]"))
    text = text.replace('include = "signoff/', f'include = "{ROOT}/signoff/')
    path = tmp_path / "project.toml"
    path.write_text(text + rows)
    return path


def test_gain_80_rows_run_alone(tmp_path):
    project = project_with(tmp_path, GAIN_80_ROWS)
    result, path = write_config(tmp_path / "gain80", "--gain", "80", "--project", str(project))
    assert result.returncode == 0, result.stderr
    configuration = tomllib.loads(path.read_text())
    rows = {row["name"]: row for row in configuration["spec"]}
    assert set(rows) == {"gain_100k_gain80", "cmrr_100k_mismatch_gain80", "thd_gain80", "range_settling"}
    assert {bench["name"] for bench in configuration["bench"]} == {"ac", "cmrr", "thd", "range"}
    assert all(row["at"]["gain_hi"] == [1] for row in rows.values())
    assert (rows["gain_100k_gain80"]["min"], rows["gain_100k_gain80"]["max"]) == (78.4, 81.6)
    assert rows["gain_100k_gain80"]["corners"] == MOS + PASSIVE
    assert rows["cmrr_100k_mismatch_gain80"]["samples"] == 30 and rows["cmrr_100k_mismatch_gain80"]["corners"] == MOS
    assert rows["cmrr_100k_mismatch_gain80"]["at"]["larger_on_inp"] == [0, 1]
    assert rows["thd_gain80"]["corners"] == MOS
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_gain_20_leaves_gain_80_out(tmp_path):
    project = project_with(tmp_path, GAIN_80_ROWS)
    result, path = write_config(tmp_path / "gain20", "--project", str(project))
    assert result.returncode == 0, result.stderr
    configuration = tomllib.loads(path.read_text())
    rows = {row["name"]: row for row in configuration["spec"]}
    assert not {"gain_100k_gain80", "cmrr_100k_mismatch_gain80", "thd_gain80"} & set(rows)
    assert "thd" not in {bench["name"] for bench in configuration["bench"]}
    assert rows["range_settling"]["at"]["gain_hi"] == [0] and rows["range_settling_mismatch"]["at"]["gain_hi"] == [0]
    assert "at" not in rows["gain_100k"]


def test_gain_80_without_rows_fails(tmp_path):
    project = project_with(tmp_path, "", keep_own_rows=False)
    result, path = write_config(tmp_path / "none", "--gain", "80", "--project", str(project))
    assert result.returncode != 0
    assert "gain 80" in result.stderr
    assert not path.exists()
