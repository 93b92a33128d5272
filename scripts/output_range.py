#!/usr/bin/env python3
"""Output range from THD against the output swing at the five corners."""

import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

PROJECT = "signoff/tiara_bioz.toml"
FOLDER = "build/output_range"
DOCUMENT = "doc/output_range.md"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SWINGS = list(range(200, 801, 50))
LIMITS = [-60.0, -40.0]
REFERENCE = 0.5


class RangeError(Exception):
    pass


def parse_thd(text, corner, swing, gain_hi=0):
    """THD in dBc that signoff sim printed for the thd bench at one corner and swing."""
    fixed = "gain_hi=1.0 " if gain_hi else ""
    pattern = re.compile(rf"^thd {re.escape(corner)} {fixed}swing_mvpp=(?P<swing>[0-9.eE+-]+): (?P<figures>.*)$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            printed = float(match["swing"])
        except ValueError:
            raise RangeError(f"thd {corner}: cannot read the swing in {line.strip()!r}") from None
        if abs(printed - swing) > 1e-6:
            continue
        for field in match["figures"].split(","):
            name, equals, value = field.strip().partition("=")
            if name != "thd_dbc" or not equals:
                continue
            try:
                number = float(value)
            except ValueError:
                raise RangeError(f"thd {corner} {swing} mVpp: thd_dbc is not a number ({value!r})") from None
            if not math.isfinite(number):
                raise RangeError(f"thd {corner} {swing} mVpp: thd_dbc is not finite ({value!r})")
            return number
        raise RangeError(f"thd {corner} {swing} mVpp: the line has no thd_dbc: {line.strip()!r}")
    raise RangeError(f"thd {corner} {swing} mVpp: signoff printed no line of figures")


def crossing(swings, values, limit):
    """Swing at which THD first reaches the limit, linear in dB between the two points around it.

    Returns None when THD stays below the limit over the whole sweep, and the first swing
    when THD is already at the limit there."""
    if len(swings) != len(values) or not swings:
        raise RangeError("the sweep has no points, or swings and figures differ in number")
    if any(later <= earlier for earlier, later in zip(swings, swings[1:])):
        raise RangeError("the swings must rise")
    for index, value in enumerate(values):
        if value < limit:
            continue
        if index == 0:
            return float(swings[0])
        low, high = swings[index - 1], swings[index]
        below = values[index - 1]
        return low + (high - low) * (limit - below) / (value - below)
    return None


def worst_corner(sweeps, limit):
    """Corner whose THD reaches the limit at the smallest swing, and that swing.

    When no corner reaches it, the corner with the highest THD at the largest swing is the worst."""
    if not sweeps:
        raise RangeError("no corner was swept")
    reached = {corner: crossing(swings, values, limit) for corner, (swings, values) in sweeps.items()}
    found = {corner: swing for corner, swing in reached.items() if swing is not None}
    if found:
        corner = min(found, key=found.get)
        return corner, found[corner]
    corner = max(sweeps, key=lambda name: sweeps[name][1][-1])
    return corner, None


def run_one(project, corner, swing, folder, gain_hi=0):
    """Run the thd bench at one corner and swing, keep its output, and return the THD."""
    out = Path(folder) / f"{corner}_{swing}"
    command = ["signoff", "sim", project, "thd", "--corner", corner, "--samples", "0", "-j", "1",
               "--at", f"swing_mvpp={swing}", "--out", str(out)]
    if gain_hi:
        command += ["--at", "gain_hi=1"]
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start

    # Keep the printed output beside the run folder
    log = Path(folder) / f"{corner}_{swing}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr + f"exit {result.returncode}\n")

    if result.returncode not in (0, 1):
        raise RangeError(f"thd {corner} {swing} mVpp: signoff sim exited {result.returncode}, see {log}")
    if re.search(r"\bruns? failed\b", result.stdout):
        raise RangeError(f"thd {corner} {swing} mVpp: signoff reported a failed run, see {log}")
    value = parse_thd(result.stdout, corner, swing, gain_hi)
    print(f"output_range: {corner} {swing} mVpp, {value:.1f} dBc in {seconds:.0f} s", flush=True)
    return value


def sweep(project, runs, folder, jobs, gain_hi=0):
    """THD of every (corner, swing) run. The first run that fails stops the sweep."""
    pool = ThreadPoolExecutor(max_workers=jobs)
    futures = {pool.submit(run_one, project, corner, swing, folder, gain_hi): (corner, swing) for corner, swing in runs}
    try:
        return {futures[future]: future.result() for future in as_completed(futures)}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def describe():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise RangeError("git cannot describe the work tree")
    return result.stdout.strip()


def swing_text(swing, swings):
    if swing is None:
        return f"not reached up to {swings[-1]} mVpp"
    if swing <= swings[0]:
        return f"{swings[0]} mVpp or less"
    return f"{swing:.0f} mVpp"


def reach_text(limit, swing, swings):
    if swing is None:
        return f"stays below {limit:.0f} dBc up to {swings[-1]} mVpp"
    if swing <= swings[0]:
        return f"is at {limit:.0f} dBc or above already at {swings[0]} mVpp"
    return f"reaches {limit:.0f} dBc at {swing:.0f} mVpp"


def range_text(swing, swings):
    if swing is None:
        half = swings[-1] / 2000
        return f"at least {REFERENCE - half:.2f} to {REFERENCE + half:.2f} V"
    half = swing / 2000
    return f"{REFERENCE - half:.2f} to {REFERENCE + half:.2f} V"


def write_document(path, sweeps, corners, commit, seconds, jobs, gain_hi=0, folder=FOLDER):
    swings = sweeps[corners[0]][0]
    header = "| swing (mVpp) | " + " | ".join(corners) + " |"
    rows = [header, "|---|" + "---|" * len(corners)]
    for index, swing in enumerate(swings):
        rows.append(f"| {swing} | " + " | ".join(f"{sweeps[corner][1][index]:.1f}" for corner in corners) + " |")

    limits = ["| corner | " + " | ".join(f"{limit:.0f} dBc reached at" for limit in LIMITS) + " |",
              "|---|" + "---|" * len(LIMITS)]
    for corner in corners:
        limits.append(f"| {corner} | " + " | ".join(swing_text(crossing(*sweeps[corner], limit), swings)
                                                     for limit in LIMITS) + " |")

    corner, linear = worst_corner(sweeps, LIMITS[0])
    clipped = crossing(*sweeps[corner], LIMITS[1])
    title = "Output range at a gain of 80" if gain_hi else "Output range"
    option = " --at gain_hi=1" if gain_hi else ""
    text = f"""# {title}

This file is generated by scripts/output_range.py at commit {commit}. You can run the sweep again and rewrite it with `make output-range`, so edit the script rather than this file.

Each figure is the THD in dBc of one `signoff sim {PROJECT} thd --corner CORNER --samples 0 --at swing_mvpp=SWING{option}` run, nominal and without mismatch, with the input core from its extracted layout. The bench drives a 100 kHz sine through the electrodes and reads harmonics 2 to 5 of the output over its last four periods. The {len(swings) * len(corners)} runs took {seconds / 60:.1f} minutes of wall time, {jobs} at a time, and their output is kept in {folder}.

## Result

The worst corner is {corner}. There, THD {reach_text(LIMITS[0], linear, swings)} and {reach_text(LIMITS[1], clipped, swings)}, interpolated linearly in dB between the swept points. About the {REFERENCE} V reference, the output is therefore linear to {LIMITS[0]:.0f} dBc from {range_text(linear, swings)} at every corner.

{chr(10).join(limits)}

## THD against swing

{chr(10).join(rows)}
"""
    Path(path).write_text(text)
    return corner, linear, clipped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--project", default=PROJECT)
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--jobs", type=int, choices=range(1, 9), default=2)
    parser.add_argument("--gain-hi", type=int, choices=[0, 1], default=0, help="1 for the gain of 80")
    arguments = parser.parse_args(argv)

    try:
        if not Path(arguments.project).is_file():
            raise RangeError(f"{arguments.project} is missing")
        commit = describe()

        # Sweep the swing at every corner
        runs = [(corner, swing) for corner in CORNERS for swing in SWINGS]
        print(f"output_range: {len(runs)} thd runs, {len(SWINGS)} swings at {', '.join(CORNERS)}, "
              f"{arguments.jobs} at a time", flush=True)
        start = time.monotonic()
        figures = sweep(arguments.project, runs, arguments.folder, arguments.jobs, arguments.gain_hi)
        sweeps = {corner: (SWINGS, [figures[(corner, swing)] for swing in SWINGS]) for corner in CORNERS}

        # Write the table
        corner, linear, clipped = write_document(arguments.document, sweeps, CORNERS, commit,
                                                 time.monotonic() - start, arguments.jobs, arguments.gain_hi,
                                                 arguments.folder)
    except RangeError as error:
        print(f"output_range: {error}", file=sys.stderr)
        return 1
    print(f"output_range: worst corner {corner}, THD {reach_text(LIMITS[0], linear, SWINGS)} and "
          f"{reach_text(LIMITS[1], clipped, SWINGS)}; wrote {arguments.document}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
