#!/usr/bin/env python3
"""Crossing corners outside CI."""

import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

PROJECT = "signoff/tiara_bioz.toml"
FOLDER = "build/crossings"
DOCUMENT = "doc/crossings.md"
# Gain ranges, the value of the benches' gain_hi for each, and their own folders and documents
RANGES = {20: 0, 80: 1}
OUTPUTS = {20: (FOLDER, DOCUMENT), 80: ("build/crossings_gain80", "doc/crossings_gain80.md")}

# (name, process, supply, temperature, passives)
MOS_CORNERS = [
    ("sf_cold", "sf", 1.7, 0, "typ"),
    ("fs_hot", "fs", 1.7, 70, "typ"),
]
PASSIVE_CORNERS = [
    ("ff_cold_rc_high", "ff", 1.9, 0, "high"),
    ("ff_hot_rc_high", "ff", 1.9, 70, "high"),
    ("ss_cold_rc_low", "ss", 1.7, 0, "low"),
    ("ss_hot_rc_low", "ss", 1.7, 70, "low"),
]

SKIPPED_BENCHES = {"main": "a 60 us transient of the whole circuit with the counter, up to 25 minutes a run",
                "thd": "a 60 us transient at a 5 ns step",
                "main_long": "the 660 us transient of make long-spectrum, hours a run",
                "model": "the model's block fits and its comparison with the whole amplifier, which is no block's own bench",
                "model_records": "the model bench with the stages' DC transfers, for make model-records"}
# Run the distortion bench at gain 80 all the same, since loop B runs there with a third of its
# Miller capacitor and the divider in its feedback. A run takes about a minute at tt.
LONG_BENCHES_RUN = {20: (), 80: ("thd",)}
# Datasheet sweeps, whose spot figures the named benches give
SWEEP_BENCHES = {"cmrr_sweep": "cmrr", "psrr_sweep": "psrr", "noise_sweep": "noise"}
PASSIVE_BENCHES = ("ac", "cmrr", "carrier")
SAMPLED_BENCHES = ("ac", "cmrr")
SAMPLES = 30

# Figures of the block benches, which no row of the project reads
PRINTED = {
    "loop_b": ["dc_gain_db", "pm_deg", "thd_pct"],
    "servo_ota": ["ota_gain_min_db", "gm_i_us", "gm_s_us", "fhp_khz"],
}


def read_project(path):
    """The project's configuration and the limits file that it includes, as (configuration, limits)."""
    if not Path(path).is_file():
        raise SystemExit(f"crossings: {path} is missing")
    project = tomllib.loads(Path(path).read_text())
    included = project.get("include")
    if not isinstance(included, str) or not Path(included).is_file():
        raise SystemExit(f"crossings: {path} includes no readable limits file ({included!r})")
    return project, tomllib.loads(Path(included).read_text())


def corner_table():
    corners = []
    for name, process, vdd, temp, passives in MOS_CORNERS + PASSIVE_CORNERS:
        corner = {"name": name, "process": process, "vdd": float(vdd), "temp": float(temp)}
        if passives != "typ":
            corner |= {"res": passives, "cap": passives}
        corners.append(corner)
    return corners


def typical_only(row, limits):
    """Whether a row names only typical corners, as the supply current does."""
    processes = {corner["name"]: corner.get("process", corner["name"]) for corner in limits.get("corner", [])}
    names = row.get("corners", [])
    return bool(names) and all(processes.get(name) == "tt" for name in names)


def in_range(row, gain):
    """The row cut down to its runs at one gain range, or None where it has none; gain_hi defaults to gain 20."""
    at = row.get("at", {})
    if "gain_hi" not in at:
        return row if gain == 20 else None
    values = at["gain_hi"] if isinstance(at["gain_hi"], list) else [at["gain_hi"]]
    kept = [value for value in values if value == RANGES[gain]]
    if not kept:
        return None
    return row | {"at": at | {"gain_hi": kept}}


def crossing_row(row, limits):
    """The row as it is judged at the crossings."""
    bench = row["figure"].partition(".")[0]
    mos = [name for name, *_ in MOS_CORNERS]
    every = mos + [name for name, *_ in PASSIVE_CORNERS]
    kept = {key: row[key] for key in ("name", "figure", "min", "max", "unit", "about", "stretch", "at") if key in row}

    if row.get("samples"):
        if bench in SAMPLED_BENCHES:
            return kept | {"samples": row["samples"], "corners": mos}
        # Judge any other sampled row on one plain run, since only the gain and CMRR runs are sampled here.
        about = kept.get("about", "").split(", worst of")[0]
        return kept | {"corners": mos, "about": about + ", one run without mismatch"}

    if typical_only(row, limits):
        # Print the figure only, because the specification bounds it at the typical corner alone.
        kept = {key: value for key, value in kept.items() if key not in ("min", "max")}
        return kept | {"stretch": True, "corners": mos, "about": kept.get("about", "") + "; printed only, bound at typical"}

    return kept | {"corners": every if bench in PASSIVE_BENCHES else mos}


def left_out(project, limits, gain=20):
    """The long benches that stay out at one gain range, with their reasons."""
    if gain == 20:
        return dict(SKIPPED_BENCHES)
    read = {row["figure"].partition(".")[0] for row in limits.get("spec", []) + project.get("spec", [])
            if in_range(row, gain) is not None}
    return {bench: reason for bench, reason in SKIPPED_BENCHES.items() if bench in read and bench not in LONG_BENCHES_RUN[gain]}


def build(project, limits, gain=20):
    """The configuration of the crossing runs at one gain range, as a dictionary."""
    selected = [narrowed for row in limits.get("spec", []) + project.get("spec", [])
                if (narrowed := in_range(row, gain)) is not None]
    skipped = left_out(project, limits, gain)
    benches = [bench for bench in project.get("bench", [])
               if bench["name"] not in skipped | SWEEP_BENCHES and "no_corners" not in bench]

    # Take only the benches that the rows read at gain 80, since the block benches have no gain_hi.
    if gain != 20:
        read = {row["figure"].partition(".")[0] for row in selected}
        benches = [bench for bench in benches if bench["name"] in read]
        if not benches:
            raise SystemExit(f"crossings: no row runs a bench of the crossings at gain {gain}")
    names = {bench["name"] for bench in benches}

    rows, plain = [], []
    for row in selected:
        bench = row["figure"].partition(".")[0]
        if bench in names:
            rows.append(crossing_row(row, limits))
            if row.get("samples") and bench not in SAMPLED_BENCHES:
                plain.append(row["figure"])

    # List the figures of sampled rows that run plain here as printed. Without mismatch an offset
    # can read well under 1 mV, which signoff would otherwise take for a missing unit prefix.
    for bench in benches:
        figures = [figure.partition(".")[2] for figure in plain if figure.partition(".")[0] == bench["name"]]
        if figures:
            bench["as_printed"] = sorted(set(bench.get("as_printed", []) + figures))

    judged = {row["figure"].partition(".")[0] for row in rows}
    for bench, figures in PRINTED.items():
        if bench in names and gain == 20:
            for figure in figures:
                rows.append({"name": f"{bench}_{figure}", "figure": f"{bench}.{figure}", "stretch": True,
                             "corners": [name for name, *_ in MOS_CORNERS], "about": f"{bench} bench, {figure}, printed only"})
            judged.add(bench)
    if unjudged := sorted(names - judged):
        raise SystemExit(f"crossings: no row reads the benches {', '.join(unjudged)}")

    return {
        "kind": limits["kind"],
        "kit": limits["kit"],
        "models": limits.get("models", {}),
        "library": project["library"],
        "cell": project.get("cell", []),
        "spice": project.get("spice", {}),
        "corner": corner_table(),
        "bench": benches,
        "spec": rows,
    }


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise SystemExit(f"crossings: cannot write {value!r} as TOML")


def toml_text(configuration):
    lines = ["# Crossing corners, written by scripts/crossings.py", ""]
    for key, value in configuration.items():
        if not isinstance(value, (dict, list)) or (isinstance(value, list) and not all(isinstance(item, dict) for item in value)):
            lines.append(f"{key} = {toml_value(value)}")
    for key, value in configuration.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {toml_value(item)}" for name, item in value.items()]
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            for item in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {toml_value(entry)}" for name, entry in item.items()]
    return "\n".join(lines) + "\n"


def commit_of_cells():
    """The commit of the cells, with a mark where cells/ differs from it."""
    head = subprocess.run(["git", "log", "-1", "--format=%h", "--", "cells"], capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise SystemExit("crossings: git cannot name the commit of the cells")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells"], capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with local changes in cells/" if changed else "")


def write_document(path, command, commit, table, verdicts, status, configuration, skipped, cornerless=(), gain=20, folder=FOLDER):
    benches = [bench["name"] for bench in configuration["bench"]]
    sampled = sorted({row["figure"].partition(".")[0] for row in configuration["spec"] if row.get("samples")})
    passive = [bench for bench in PASSIVE_BENCHES if bench in benches]
    every = "every bench of the command" + (f", and {SAMPLES} mismatch samples of {' and '.join(sampled)}" if sampled else "")
    corners = ["| corner | process | supply | temperature | resistors and capacitors | benches |", "|---|---|---|---|---|---|"]
    for name, process, vdd, temp, passives in MOS_CORNERS:
        corners.append(f"| {name} | {process} | {vdd:g} V | {temp:g} C | typical | {every} |")
    for name, process, vdd, temp, passives in PASSIVE_CORNERS:
        corners.append(f"| {name} | {process} | {vdd:g} V | {temp:g} C | {passives} | {', '.join(passive) or 'none'} |")
    if skipped:
        long_runs = "These benches are left out because each run is long:\n" + "\n".join(f"- {bench}: {reason}." for bench, reason in skipped.items())
    else:
        long_runs = "No bench is left out for the length of its runs."
    if cornerless:
        long_runs += f"\n\nThe benches {', '.join(cornerless)} are left out as well, because no corner bears on them."
    failed = [line for line in verdicts if any(word in line for word in ("missed", "not measured", "failed"))]
    failures = "\n".join(f"- `{line}`" for line in failed) or "None."
    drawn = [cell["name"] for cell in configuration.get("cell", []) if cell.get("layout")]
    if drawn:
        netlists = f"The drawn {', '.join(drawn)} is simulated from its extracted layout, and the other blocks from their schematics with estimated wire loads."
    else:
        netlists = "Every figure is from the schematic with estimated wire loads."
    if gain == 20:
        title, target, scope = "Crossing corners", "make crossings", ""
    else:
        title, target = f"Crossing corners at gain {gain}", f"make crossings-gain{gain}"
        scope = (f" The rows here are those that run at gain {gain} (gain_hi high), with their runs at gain {gain} only."
                 f" The rows at gain 20 are in {DOCUMENT}.")
        if kept_long := [bench for bench in LONG_BENCHES_RUN[gain] if bench in benches]:
            scope += f" The {', '.join(kept_long)} bench runs here, though it is left out at gain 20 for its length."
    text = f"""# {title}

This page is generated by scripts/crossings.py. You regenerate it with `{target}`, so edit the script rather than the page.

The sign-off corners move the transistors and the passives together. The corners here are the combinations that the specification's ranges allow beyond them: slow PMOS with fast NMOS (sf) cold and fast PMOS with slow NMOS (fs) hot, both at the low supply, and the resistors and capacitors at the opposite end from the transistors. The rows and their limits are the specification's and the project's, as in signoff/tiara_bioz.toml.{scope} A stretch row that is sampled there is judged here on one run without mismatch, and the supply current is printed only, because the specification bounds it at typical.

The configuration is written to {folder}/crossings.toml and is not part of CI. signoff loads the transistor section of the kit's corner library (sf, fs, ff or ss) and, where res and cap are given, swaps the kit's nominal resistor and capacitor parameters for the chosen ones, because the kit pairs its passive corners with typical transistors only. On this kit res and cap must move together.

| item | value |
|---|---|
| cells | commit {commit} |
| command | `{command}` |
| exit status of signoff sim | {status}, {"every row met" if status == 0 else "a row missed or a run failed"} |

## Corners

{chr(10).join(corners)}

## Results

The table is signoff's own (spec/table.md of the run). {netlists}

{table.strip()}

## Misses and failed runs

{failures}

## Not run

{long_runs}

The sweeps {", ".join(SWEEP_BENCHES)} are left out too, because they only draw the curves for the datasheet, and the {", ".join(SWEEP_BENCHES.values())} benches give their spot figures here.

Full logs are in {folder}/run/ after `{target}`.
"""
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--project", default=PROJECT)
    parser.add_argument("--gain", type=int, choices=sorted(RANGES), default=20, help="the gain range whose rows run")
    parser.add_argument("--folder")
    parser.add_argument("--document")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--config-only", action="store_true", help="write the configuration and stop")
    arguments = parser.parse_args(argv)
    arguments.folder = arguments.folder or OUTPUTS[arguments.gain][0]
    arguments.document = arguments.document or OUTPUTS[arguments.gain][1]

    # write the configuration
    project, limits = read_project(arguments.project)
    configuration = build(project, limits, arguments.gain)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    config_path = folder / "crossings.toml"
    config_path.write_text(toml_text(configuration))
    print(f"crossings: wrote {config_path} ({len(configuration['corner'])} corners, {len(configuration['spec'])} rows)")
    if arguments.config_only:
        return 0

    # run every bench at its rows' corners
    benches = [bench["name"] for bench in configuration["bench"]]
    run_folder = folder / "run"
    command = ["signoff", "sim", str(config_path), *benches, "-j", str(arguments.jobs), "--out", str(run_folder)]
    print("crossings: " + " ".join(command), flush=True)
    lines = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
    (folder / "sim.log").write_text("\n".join(lines) + "\n")

    # record the results
    table = run_folder / "spec" / "table.md"
    if process.returncode not in (0, 1) or not table.is_file():
        print(f"crossings: signoff sim could not run (exit {process.returncode}); {arguments.document} is unchanged", file=sys.stderr)
        return process.returncode or 1
    verdicts = [line for line in lines if line.startswith("row ") or " runs failed" in line]
    cornerless = [bench["name"] for bench in project.get("bench", []) if "no_corners" in bench]
    write_document(arguments.document, " ".join(command), commit_of_cells(), table.read_text(), verdicts, process.returncode,
                   configuration, left_out(project, limits, arguments.gain), cornerless, arguments.gain, arguments.folder)
    print(f"crossings: wrote {arguments.document}")
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
