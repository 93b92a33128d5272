#!/usr/bin/env python3
"""Short benches at the five corners."""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PROJECT = "signoff/tiara_bioz.toml"
FOLDER = "build/corner_figures"
DOCUMENT = "doc/corner_figures.md"
BENCHES = ["ac", "cmrr", "psrr", "noise", "idd", "stab_a", "stab_b", "stab_servo", "startup", "offset"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FAILED = "failed"


class FigureError(Exception):
    pass


def parse_figures(text, bench, corner, fixed=""):
    """Figures that signoff sim printed for one bench at one corner, keyed by name.

    A line "BENCH CORNER: name=value, ..." gives the nominal figures. A line with a condition before the
    colon ("ac tt electrode_offset=0.01: ...") gives figures named "name, condition". A fixed condition
    that every run was given ("gain_hi=1.0") is taken out of the condition first.
    """
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: (?P<condition>[^:]+))?: (?P<figures>.*)$")
    figures = {}
    nominal = False
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        condition = match["condition"]
        if fixed:
            words = [word for word in (condition or "").split() if word != fixed]
            if len(words) == len((condition or "").split()):
                raise FigureError(f"{bench} {corner}: a run without {fixed} was printed: {line.strip()!r}")
            condition = " ".join(words) or None
        if condition == "mismatch":
            raise FigureError(f"{bench} {corner}: a mismatch run was printed, but the runs must be nominal")
        if condition is None:
            nominal = True
        for field in match["figures"].split(","):
            name, equals, value = field.strip().partition("=")
            if not equals or not re.fullmatch(r"\w+", name):
                raise FigureError(f"{bench} {corner}: cannot read {field.strip()!r} in {line.strip()!r}")
            try:
                number = float(value)
            except ValueError:
                raise FigureError(f"{bench} {corner}: {name} is not a number ({value!r})") from None
            if number != number or number in (float("inf"), float("-inf")):
                raise FigureError(f"{bench} {corner}: {name} is not finite ({value!r})")
            figures[name if condition is None else f"{name}, {condition}"] = number
    if not nominal:
        raise FigureError(f"{bench} {corner}: signoff printed no line of figures")
    return figures


def run_one(project, bench, corner, folder, at=""):
    """Run one bench at one corner, keep its output, and return its figures or the reason it failed."""
    command = ["signoff", "sim", project, bench, "--corner", corner, "--samples", "0", "-j", "1"]
    if at:
        command += ["--at", at]
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start

    # Keep the printed output, because the next call of this bench empties signoff's folder.
    log = Path(folder) / bench / f"{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr + f"exit {result.returncode}\n")

    try:
        if result.returncode not in (0, 1):
            raise FigureError(f"{bench} {corner}: signoff sim exited {result.returncode}")
        if re.search(r"\bruns? failed\b", result.stdout):
            raise FigureError(f"{bench} {corner}: signoff reported a failed run")
        figures = parse_figures(result.stdout, bench, corner, printed_condition(at))
    except FigureError as error:
        print(f"corner_figures: {error} ({seconds:.0f} s, see {log})", flush=True)
        return str(error), seconds
    print(f"corner_figures: {bench} {corner}, {len(figures)} figures in {seconds:.0f} s", flush=True)
    return figures, seconds


def printed_condition(at):
    """The condition as signoff prints it, "gain_hi=1.0" for "gain_hi=1"."""
    if not at:
        return ""
    name, equals, value = at.partition("=")
    if not equals or "," in value:
        raise SystemExit(f"corner_figures: --at takes one name=value, not {at!r}")
    try:
        return f"{name}={float(value)}"
    except ValueError:
        return at


def run_bench(project, bench, corners, folder, at=""):
    return bench, {corner: run_one(project, bench, corner, folder, at) for corner in corners}


def netlists(project):
    configuration = tomllib.loads(Path(project).read_text())
    cells = configuration.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in configuration.get("cell", []) if cell.get("layout")]
    other = [cell for cell in cells if cell not in drawn]
    if not drawn:
        return "every block from its schematic with estimated wire loads"
    return f"{', '.join(drawn)} from its extracted layout and {', '.join(other)} from their schematics with estimated wire loads"


def describe():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SystemExit("corner_figures: git cannot describe the work tree")
    return result.stdout.strip()


def table(results, corners):
    lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for bench, runs in results.items():
        names = []
        for figures, _ in runs.values():
            if isinstance(figures, dict):
                names += [name for name in figures if name not in names]
        if not names:
            lines.append(f"| {bench} | " + " | ".join(FAILED for _ in corners) + " |")
            continue
        for name in names:
            cells = []
            for corner in corners:
                figures, _ = runs[corner]
                if not isinstance(figures, dict):
                    cells.append(FAILED)
                elif name not in figures:
                    cells.append("not printed")
                else:
                    cells.append(f"{figures[name]:.5g}")
            lines.append(f"| {bench}.{name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def write_document(path, results, corners, commit, cells, seconds, jobs=2, at="", folder=FOLDER):
    failures = [figures for runs in results.values() for figures, _ in runs.values() if not isinstance(figures, dict)]
    missing = []
    for bench, runs in results.items():
        names = {name for figures, _ in runs.values() if isinstance(figures, dict) for name in figures}
        for corner in corners:
            figures = runs[corner][0]
            if isinstance(figures, dict):
                missing += [f"{bench}.{name} at {corner} was not printed" for name in sorted(names - set(figures))]
    failed = "\n".join(f"- {reason}" for reason in failures + missing) or "None."
    count = sum(len(runs) for runs in results.values())
    title = "Figures at the five corners" + (f", {at}" if at else "")
    option = f" --at {at}" if at else ""
    text = f"""# {title}

This file is generated by scripts/corner_figures.py at commit {commit}. You can run the benches again and rewrite it with `make corner-figures`, so edit the script rather than this file.

Each column is one `signoff sim {PROJECT} BENCH --corner CORNER --samples 0{option}` run, nominal and without mismatch, with {cells}. Figures carry their unit in their name (db, mhz, khz, hz, ms, ma, nv for nV/rtHz, mv, deg), and gains are in V/V. A figure with a condition after its name comes from the bench's own extra run at that condition. The {count} runs took {seconds / 60:.1f} minutes of wall time, {jobs} at a time, and their output is kept in {folder}/BENCH/CORNER.log.

{table(results, corners)}

## Failed runs

{failed}
"""
    Path(path).write_text(text)
    return not failures and not missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--project", default=PROJECT)
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    parser.add_argument("--at", default="", help="one parameter for every run, for example gain_hi=1")
    arguments = parser.parse_args(argv)

    if not Path(arguments.project).is_file():
        raise SystemExit(f"corner_figures: {arguments.project} is missing")
    commit = describe()
    cells = netlists(arguments.project)

    # Run every bench, its corners in turn, so that no bench runs twice at once.
    print(f"corner_figures: {len(BENCHES)} benches at {', '.join(CORNERS)}, {arguments.jobs} at a time", flush=True)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        done = dict(pool.map(lambda bench: run_bench(arguments.project, bench, CORNERS, arguments.folder, arguments.at),
                             BENCHES))
    results = {bench: done[bench] for bench in BENCHES}

    # Write the table
    complete = write_document(arguments.document, results, CORNERS, commit, cells, time.monotonic() - start,
                              arguments.jobs, arguments.at, arguments.folder)
    print(f"corner_figures: wrote {arguments.document}")
    if not complete:
        print("corner_figures: a run failed or printed no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
