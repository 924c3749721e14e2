"""Records on the model from saved parameter files: the whole f(F) curve and f(T) before and after trim."""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from saccade_ring.model import Model, ModelError  # noqa: E402
from saccade_ring.trim_bench import trim_limits  # noqa: E402
from saccade_ring.trim import F_MAX, TARGET_MHZ, Codes, TrimError, trim  # noqa: E402

SUPPLIES = (1.62, 1.8, 1.98)
TEMPS = range(0, 101, 5)
CURVE_TEMP = 27
UNTRIMMED = Codes(64)


PLOTTED_CASE = "simulation"


def cases(paths):
    for path in paths:
        model = Model.load(path)
        corner = model.corner or Path(path).parent.name
        yield corner, "simulation", model
        if model.resistor is not None:
            yield corner, "silicon", model.on_silicon()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", nargs="+", help="model.json files written by the model bench")
    parser.add_argument("--out", default="build/model_records")
    args = parser.parse_args()

    bars = trim_limits()
    nominal_limit, full_limit = bars["error_1v8_pct"], bars["error_full_pct"]
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    curve_rows, temperature_rows, summary_rows = [], [], []
    try:
        found = list(cases(args.parameters))
    except ModelError as error:
        sys.exit(f"model records: {error}")

    for corner, case, model in found:
        # F CURVE
        previous = None
        for f in range(F_MAX + 1):
            codes = Codes(f)
            mhz = model.frequency_mhz(codes, CURVE_TEMP)
            step = "" if previous is None else f"{100 * (mhz / previous - 1):.4f}"
            curve_rows.append([corner, case, f, f"{1e6 * model.control_current(codes, CURVE_TEMP):.5f}",
                               f"{mhz:.4f}", step])
            previous = mhz

        # TRIM, THEN f(T)
        try:
            result = trim(lambda codes, temp: model.frequency_mhz(codes, temp))
        except TrimError as error:
            summary_rows.append([corner, case] + [""] * 8 + [f"trim failed: {error}"])
            continue
        codes = result.codes
        steps = [f"{1e6 * gain / TARGET_MHZ:.2f}" for gain in (result.tn_slope_gain, result.tp_slope_gain)]
        worst = {1.8: 0.0, "full": 0.0}
        outside = 0
        for vdd in SUPPLIES:
            limit = nominal_limit if vdd == 1.8 else full_limit
            for temp in TEMPS:
                before = model.frequency_mhz(UNTRIMMED, temp, vdd)
                after = model.frequency_mhz(codes, temp, vdd)
                error = 100 * (after / TARGET_MHZ - 1)
                met = abs(error) <= limit
                outside += not met
                worst["full"] = max(worst["full"], abs(error))
                if vdd == 1.8:
                    worst[1.8] = max(worst[1.8], abs(error))
                temperature_rows.append([corner, case, vdd, temp, codes.f, codes.tn, codes.tp,
                                         f"{before:.4f}", f"{after:.4f}", f"{error:+.4f}", limit, int(met)])
        summary_rows.append([corner, case, codes.f, codes.tn, codes.tp, *steps, f"{worst[1.8]:.4f}",
                             f"{worst['full']:.4f}", outside, ""])

    tables = {
        "f_curve.csv": (["corner", "case", "f_code", "control_ua", "mhz", "step_pct"], curve_rows),
        "f_temperature.csv": (["corner", "case", "vdd", "temp", "f_code", "tn_code", "tp_code",
                               "untrimmed_mhz", "trimmed_mhz", "error_pct", "limit_pct", "met"], temperature_rows),
        # the datasheet plots' inputs (doc/plots.py), the simulation case alone
        "f_vs_code.csv": (["corner", "f_code", "f_mhz"],
                          [[row[0], row[2], row[4]] for row in curve_rows if row[1] == PLOTTED_CASE]),
        "f_vs_temperature.csv": (["corner", "vdd", "temp_c", "state", "f_mhz"],
                                 [[row[0], row[2], row[3], state, row[index]] for row in temperature_rows
                                  if row[1] == PLOTTED_CASE
                                  for state, index in (("untrimmed", 7), ("trimmed", 8))]),
        "trim_summary.csv": (["corner", "case", "f_code", "tn_code", "tp_code", "tn_step_ppm_per_k",
                              "tp_step_ppm_per_k", "error_1v8_pct",
                              "error_full_pct", "points_outside", "note"], summary_rows),
    }
    for name, (header, rows) in tables.items():
        with open(folder / name, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            writer.writerows(rows)
    for row in summary_rows:
        print(" ".join(str(value) for value in row))
    print(f"written to {folder}")


if __name__ == "__main__":
    main()
