# Crossing configuration tests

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
