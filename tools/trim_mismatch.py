"""Full trim on fixed-seed mismatch samples, each sample trimmed on its own, recorded to a CSV file.

Too long for CI: each sample is a whole trim (12 measurements) and an 18-point sweep.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from saccade_ring.trim_bench import trim_limits as limits  # noqa: E402

CONFIG = "signoff/saccade_ring.toml"
FIGURES = ("error_1v8_pct", "error_full_pct", "f_code", "tn_code", "tp_code",
           "f_quantisation_pct", "temperature_quantisation_pct", "untrimmed_slope_ppm_per_k")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def sample_figures(log):
    """Figures that one sample's trim printed, or the reason it gave none."""
    try:
        text = log.read_text()
    except OSError as error:
        return {}, f"no log ({error.strerror})"
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in FIGURES:
            found[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        last = text.strip().splitlines()[-1:] or ["empty log"]
        return found, f"no {', '.join(missing)}: {last[0]}"
    return found, ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    if args.samples < 2:
        sys.exit("--samples takes 2 or more")

    bounds = limits()
    work = args.out.parent / "trim_mismatch_runs"
    rows = []
    for corner in args.corners.split(","):
        subprocess.run(["signoff", "sim", CONFIG, "trim", "--corner", corner, "--samples", str(args.samples),
                        "-j", str(args.jobs), "--out", str(work)], check=False)
        for sample in range(1, args.samples + 1):
            found, reason = sample_figures(work / "spec" / "trim" / f"{corner}_sample_{sample}" / "command.log")
            if not reason:
                over = [name for name, bound in bounds.items() if found[name] > bound]
                reason = "missed " + ", ".join(over) if over else "met"
            rows.append({"corner": corner, "sample": sample, **{name: found.get(name, "") for name in FIGURES},
                         "state": reason})

    args.out.parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    met = sum(row["state"] == "met" for row in rows)
    print(f"{met} of {len(rows)} samples met both trim rows; see {args.out}")


if __name__ == "__main__":
    main()
