#!/usr/bin/env python3
# Antenna check of a drawn cell

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's antenna rules on a drawn cell with Magic.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="input_core")
    parser.add_argument("--work", type=Path, default=ROOT / "build/antenna", help="scratch folder for Magic's .ext files")
    args = parser.parse_args(argv)
    gds = args.gds.resolve()
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    for path, what in ((gds, "layout"), (rc, "kit's Magic start-up file")):
        if not path.is_file():
            print(f"antenna_check: FAIL, the {what} {path} is missing")
            return 2

    # Extract in a scratch folder, since Magic writes an .ext file for every cell
    args.work.mkdir(parents=True, exist_ok=True)
    for old in args.work.glob("*.ext"):
        old.unlink()
    script = args.work / "antenna.tcl"
    script.write_text("\n".join([
        f"gds read {gds}", f"load {args.cell}", "select top cell", "extract do local", "extract all",
        "antennacheck", 'puts "antenna violations: [feedback count]"', "quit -noprompt", ""]))
    print(f"antenna_check: Magic on {args.gds} ({args.cell}), rules from the kit's technology file")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                         cwd=args.work, capture_output=True, text=True)
    (args.work / "magic.log").write_text(run.stdout + run.stderr)
    found = re.search(r"antenna violations: (\d+)", run.stdout)
    if run.returncode != 0 or "antennacheck finished" not in run.stdout or not found:
        print(f"antenna_check: FAIL, Magic did not finish the check (log in {args.work / 'magic.log'})")
        return 2
    count = int(found[1])
    for line in run.stdout.splitlines():
        if re.search(r"antenna|ratio", line, re.I) and not re.search(r"antenna violations|^Loading", line):
            print(f"  {line.strip()}")
    if count:
        print(f"antenna_check: FAIL, {count} antenna violations")
        return 1
    print("antenna_check: PASS, no antenna violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
