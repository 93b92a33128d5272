#!/usr/bin/env python3
# Counter logic bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "logic" / "counter.sv"
BENCHES = [("counter_tb", "failures"), ("counter_reset_tb", "unknowns")]


class CannotRun(Exception):
    pass


def progress(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def figure(name, text):
    """The count printed once as 'name = N' in a simulation's output."""
    found = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise CannotRun(f"the simulation printed '{name} = N' {len(found)} times, not once")
    return int(found[0])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise CannotRun(f"{name} is not on PATH")
    return path


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise CannotRun(f"{Path(command[0]).name} exited with {result.returncode} (log {log})")
    return result.stdout


def simulate(bench, name, work, iverilog, vvp):
    source = ROOT / "logic" / f"{bench}.sv"
    image = work / f"{bench}.vvp"
    image.unlink(missing_ok=True)

    # compile design and bench
    progress(f"compiling {source.name}")
    run([iverilog, "-g2012", "-s", bench, "-o", str(image), str(DESIGN), str(source)], work / f"{bench}_compile.log")

    # simulate
    progress(f"simulating {bench}")
    output = run([vvp, "-n", str(image)], work / f"{bench}.log")
    count = figure(name, output)
    progress(f"{bench} found {count} {name}")
    return count


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        iverilog, vvp = tool("iverilog"), tool("vvp")
        progress(f"using {iverilog} and {vvp}")
        counts = [(name, simulate(bench, name, work, iverilog, vvp)) for bench, name in BENCHES]
    except CannotRun as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, count in counts:
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
