#!/usr/bin/env python3
"""High-gain two-tones at every corner, outside CI, recorded in doc/high_gain.md."""

import datetime
import os
import re
import subprocess
import sys

CONFIG = "signoff/lna.toml"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
OUT = "build/signoff/high_gain"
RECORD = "doc/high_gain.md"
BEGIN = "<!-- high-gain two-tone record -->"
END = "<!-- end of high-gain two-tone record -->"
FIGURES = ("iip3_dbm", "oip3_dbm", "im3_slope")
LINE = re.compile(r"^twotone (\S+) hg=1(?:\.0)?: (.*)$")


def parse(log):
    """Figures by corner from the lines that signoff sim prints, e.g. 'twotone tt hg=1.0: iip3_dbm=-12.3, ...'."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        values = dict(item.split("=", 1) for item in match.group(2).split(", ") if "=" in item)
        found[match.group(1)] = {name: float(values[name]) for name in FIGURES if name in values}
    return found


def table(found):
    rows = ["| Corner | IIP3 | OIP3 | IM3 slope |", "|---|---|---|---|"]
    for corner in CORNERS:
        figures = found.get(corner, {})
        if not all(name in figures for name in FIGURES):
            rows.append(f"| {corner} | failed, no figures | | |")
            continue
        rows.append(f"| {corner} | {figures['iip3_dbm']:.2f} dBm | {figures['oip3_dbm']:.2f} dBm "
                    f"| {figures['im3_slope']:.2f} |")
    return "\n".join(rows)


def record(status, found, log):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip()
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [BEGIN, "",
             f"Written by `make twotone-high-gain` from `signoff sim {CONFIG} twotone --at hg=1` at "
             f"{', '.join(CORNERS)} in {OUT}, finished {finished} at commit {commit}"
             f"{' with local changes' if dirty else ''}. Result: {status}.", "", table(found), ""]
    if status != "passed":
        lines += ["```", log.strip()[-3000:], "```", ""]
    lines.append(END)
    text = open(RECORD).read() if os.path.isfile(RECORD) else ""
    if BEGIN in text and END in text:
        text = text[:text.index(BEGIN)] + "\n".join(lines) + text[text.index(END) + len(END):]
    else:
        text = text.rstrip("\n") + "\n\n" + "\n".join(lines) + "\n"
    with open(RECORD, "w") as handle:
        handle.write(text)


def main():
    jobs = os.environ.get("JOBS", "5")
    result = subprocess.run(["signoff", "sim", CONFIG, "twotone", "--corner", ",".join(CORNERS), "--at", "hg=1",
                             "--samples", "0", "-j", jobs, "--out", OUT], capture_output=True, text=True)
    log = result.stdout + result.stderr
    found = parse(log)
    complete = all(all(name in found.get(corner, {}) for name in FIGURES) for corner in CORNERS)
    status = "passed" if result.returncode == 0 and complete else "failed"
    record(status, found, log)
    print(table(found))
    print(f"high-gain two-tones {status}, recorded in {RECORD}")
    return 0 if status == "passed" else 1


if __name__ == "__main__":
    sys.exit(main())
