#!/usr/bin/env python3
"""Recomputes the staircase figures from the raw files that a signoff run kept, and compares them
with its report.json."""
import argparse
import csv
import json
import pathlib
import sys

import numpy as np

PERIOD = 50e-9
WINDOW = 5e-9
LEAD_IN = 1
CODES = 64
CHECK_CODE = 32

# the measurement prints six decimals
FIGURE_TOLERANCE = 1e-6
# the held-code check is a second simulation, settled differently from the staircase
CHECK_TOLERANCE = 0.02
# code 63 puts every unit into IOUT and code 0 every unit into IOUTB
LSB_TOLERANCE = 0.01
# the full-scale operating point against code 63 of the staircase, the bound of the calibration's
# search (design review R14)
FULL_SCALE_TOLERANCE = 0.001


class Unreadable(Exception):
    pass


def read_raw(path):
    """Vectors of an ASCII raw file by lower-case name, the scale first."""
    text = path.read_text()
    head, separator, body = text.partition("Values:")
    if not separator:
        raise Unreadable(f"{path}: no values")
    header = {}
    names = []
    lines = head.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == "Variables:":
            names = [entry.split()[1].lower() for entry in lines[index + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise Unreadable(f"{path}: no variable or point count")
    if header.get("Flags") != "real" or len(names) != variables:
        raise Unreadable(f"{path}: not a real plot of {variables} variables")
    tokens = body.split()
    if len(tokens) != points * (variables + 1):
        raise Unreadable(f"{path}: {len(tokens)} numbers where {points * (variables + 1)} were expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, variables + 1)
    except ValueError:
        raise Unreadable(f"{path}: a value that is not a number")
    if not np.all(np.isfinite(table)):
        raise Unreadable(f"{path}: a value that is not finite")
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise Unreadable(f"{path}: points out of order")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def window_of(code):
    end = (LEAD_IN + code + 1) * PERIOD + PERIOD / 2
    return end - WINDOW, end


def window_mean(time, values, start, end):
    if time[0] > start or time[-1] < end - 1e-15:
        raise Unreadable(f"the run does not cover {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    inside = (time > start) & (time < end)
    if np.count_nonzero((time >= start - 1e-15) & (time <= end + 1e-15)) < 2:
        raise Unreadable(f"the window {start * 1e9:.1f} to {end * 1e9:.1f} ns is empty")
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2)) / (end - start)


def staircase(path):
    """The differential current, the current into IOUT and the tia's differential output at each
    code."""
    raw = read_raw(path)
    for name in ("time", "i(vsense)", "i(vsenseb)", "v(outp)", "v(outn)"):
        if name not in raw:
            raise Unreadable(f"{path}: no vector {name}")
    time = raw["time"]

    def means(name):
        return np.array([window_mean(time, raw[name], *window_of(code)) for code in range(CODES)])

    into = -means("i(vsense)")
    intob = -means("i(vsenseb)")
    return into - intob, into, means("v(outp)") - means("v(outn)")


def linearity(differential, name):
    """LSB, DNL and end-point INL of a differential staircase."""
    lsb = (differential[-1] - differential[0]) / (CODES - 1)
    if not lsb > 0:
        raise Unreadable(f"the staircase of {name} does not rise")
    dnl = np.diff(differential) / lsb - 1
    inl = (differential - differential[0]) / lsb - np.arange(CODES)
    return lsb, dnl, inl


def figures(differential, into, output):
    lsb, dnl, inl = linearity(differential, "IOUT - IOUTB")
    tia_lsb, tia_dnl, tia_inl = linearity(output, "OUTP - OUTN")
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "lsb_ua": float(lsb * 1e6),
        "untrimmed_full_scale_ma": float(into[-1] * 1e3),
        "inl": inl,
        "tia_dnl_lsb": float(np.max(np.abs(tia_dnl))),
        "tia_inl_lsb": float(np.max(np.abs(tia_inl))),
        "tia_lsb_mv": float(tia_lsb * 1e3),
        "tia_inl": tia_inl,
    }


def read_values(path):
    """Values that signoff printed for each row, by row and run ("tt", "tt sample 3")."""
    values = {}
    with path.open() as lines:
        for row in csv.DictReader(lines):
            try:
                values[(row["row"], row["where"])] = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise Unreadable(f"{path}: line {row}")
    return values


def where_of(folder):
    """Run folder tt_sample_3 is the run "tt sample 3"."""
    return folder.name.replace("_", " ")


def compare(failures, name, reported, mine, tolerance):
    if reported is None:
        failures.append(f"{name}: not in the report")
    elif not abs(reported - mine) <= tolerance:
        failures.append(f"{name}: {reported} in the report, {mine:.7f} recomputed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/dac6")
    parser.add_argument("--expect", type=int, default=43, help="linearity runs that the configuration asks for")
    options = parser.parse_args()
    folder = pathlib.Path(options.run)
    failures = []

    try:
        report = json.loads((folder / "report.json").read_text())["figures"]
        values = read_values(folder / "spec" / "values.csv")
    except (OSError, KeyError, ValueError, Unreadable) as error:
        print(f"recompute: FAIL, {error}")
        return 1

    runs = sorted(path for path in (folder / "spec" / "linearity").glob("*") if path.is_dir())
    if len(runs) != options.expect:
        failures.append(f"{len(runs)} linearity run folders where {options.expect} were expected")
    corners = {}
    samples = {}
    for run in runs:
        where = where_of(run)
        try:
            mine = figures(*staircase(run / "linearity.raw"))
        except (Unreadable, OSError) as error:
            failures.append(f"{where}: {error}")
            continue
        sample = " sample " in where
        (samples if sample else corners)[where] = mine
        for row in ("dnl", "inl", "tia_dnl", "tia_inl"):
            key = (f"{row}_mismatch" if sample else row, where)
            compare(failures, f"{key[0]} at {where}", values.get(key), mine[f"{row}_lsb"], FIGURE_TOLERANCE)
        if not sample:
            compare(failures, f"untrimmed full scale at {where}", values.get(("linearity_untrimmed_full_scale", where)),
                    mine["untrimmed_full_scale_ma"], FIGURE_TOLERANCE)
        by_hand = 2 * mine["untrimmed_full_scale_ma"] * 1e3 / (CODES - 1)
        if abs(mine["lsb_ua"] / by_hand - 1) > LSB_TOLERANCE:
            failures.append(f"{where}: LSB {mine['lsb_ua']:.4f} uA against 2 I63 / 63 = {by_hand:.4f} uA")
        print(f"{where}: dnl {mine['dnl_lsb']:.4f} LSB at code {1 + int(np.argmax(np.abs(np.diff(mine['inl']))))}, "
              f"inl {mine['inl_lsb']:.4f} LSB at code {int(np.argmax(np.abs(mine['inl'])))}, "
              f"untrimmed full scale {mine['untrimmed_full_scale_ma']:.5f} mA, "
              f"tia dnl {mine['tia_dnl_lsb']:.4f} LSB at code {1 + int(np.argmax(np.abs(np.diff(mine['tia_inl']))))}, "
              f"tia inl {mine['tia_inl_lsb']:.4f} LSB at code {int(np.argmax(np.abs(mine['tia_inl'])))}")

    # the rows' worst values in report.json
    for row in ("dnl", "inl", "tia_dnl", "tia_inl"):
        for name, group in ((row, corners), (f"{row}_mismatch", samples)):
            if not group:
                failures.append(f"no runs for the row {name}")
                continue
            worst = max(mine[f"{row}_lsb"] for mine in group.values())
            compare(failures, f"worst {name}", report.get(f"spec.{name}"), worst, FIGURE_TOLERANCE)

    # the held-code check, a second simulation of each corner
    for where, mine in sorted(corners.items()):
        held = values.get(("linearity_check_level", where))
        level = CHECK_CODE + mine["inl"][CHECK_CODE]
        if held is None:
            failures.append(f"{where}: no held-code level at code {CHECK_CODE}")
            continue
        print(f"{where}: code {CHECK_CODE} at {level:.4f} LSB in the staircase, {held:.4f} LSB with the code held")
        if abs(level - held) > CHECK_TOLERANCE:
            failures.append(f"{where}: code {CHECK_CODE} differs from the held-code check by more than {CHECK_TOLERANCE} LSB")

    # the untrimmed full scale from an operating point with transparent latches, a second simulation
    for where, mine in sorted(corners.items()):
        point = values.get(("fullscale_untrimmed", where))
        staircase_ma = mine["untrimmed_full_scale_ma"]
        if point is None:
            failures.append(f"{where}: no full-scale operating point")
            continue
        print(f"{where}: full scale {staircase_ma:.5f} mA at code 63 of the staircase, {point:.5f} mA at the operating point")
        if abs(point / staircase_ma - 1) > FULL_SCALE_TOLERANCE:
            failures.append(f"{where}: the operating point's full scale differs from code 63 by more than 0.1 %")

    for failure in failures:
        print(f"recompute: {failure}")
    print(f"recompute: {'FAIL' if failures else 'PASS'}, {len(corners)} corners and {len(samples)} samples")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
