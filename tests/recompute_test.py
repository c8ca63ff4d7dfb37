#!/usr/bin/env python3
"""tests/recompute.py on small run folders written here: it must pass on a consistent folder and
fail on every broken one."""
import json
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import recompute  # noqa: E402

UNIT = 20e-6
CODES = recompute.CODES
CHECK = recompute.CHECK_CODE


def levels(errors):
    """Currents into IOUT and IOUTB with `errors` (code: LSB) on an ideal staircase."""
    into = np.arange(CODES) * UNIT
    intob = (CODES - 1 - np.arange(CODES)) * UNIT
    for code, error in errors.items():
        into[code] += error * UNIT
        intob[code] -= error * UNIT
    return into, intob


def outputs(errors):
    """OUTP and OUTN of a tia of 150 ohm on an ideal staircase with `errors` (code: LSB) of its own."""
    into, intob = levels(errors)
    half = (CODES - 1) * UNIT / 2
    return 0.9 + (into - half) * 150, 0.9 + (intob - half) * 150


VECTORS = ("i(vsense)", "i(vsenseb)", "v(outp)", "v(outn)")


def raw_text(into, intob, outp, outn):
    columns = (-into, -intob, outp, outn)
    points = [(0.0, 0)]
    for code in range(CODES):
        start, end = recompute.window_of(code)
        for time in (start - 20e-9, start, start + 2e-9, end):
            if time > points[-1][0]:
                points.append((time, code))
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(VECTORS) + 1}", f"No. Points: {len(points)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for index, name in enumerate(VECTORS)]
    lines.append("Values:")
    for index, (time, code) in enumerate(points):
        lines.append(f" {index}\t{time:.15e}")
        lines += [f"\t{column[code]:.15e}" for column in columns]
        lines.append("")
    return "\n".join(lines) + "\n"


ROWS = ("dnl", "inl", "tia_dnl", "tia_inl")


def write_run(folder, runs, held_shift=0.0, point_shift=0.0, tia_runs=None):
    """A run folder as signoff leaves it: raw files, values.csv and report.json."""
    tia_runs = TIA_RUNS if tia_runs is None else tia_runs
    rows = ["row,where,value,unit,netlist"]
    worst = {name: 0.0 for row in ROWS for name in (row, f"{row}_mismatch")}
    for where, errors in runs.items():
        into, intob = errors if isinstance(errors, tuple) else levels(errors)
        outp, outn = outputs(tia_runs.get(where, {}))
        path = folder / "spec" / "linearity" / where.replace(" ", "_") / "linearity.raw"
        path.parent.mkdir(parents=True)
        path.write_text(raw_text(into, intob, outp, outn))
        mine = recompute.figures(into - intob, into, outp - outn)
        sample = " sample " in where
        for row in ROWS:
            name = f"{row}_mismatch" if sample else row
            rows.append(f"{name},{where},{mine[row + '_lsb']:.6f},LSB,layout")
            worst[name] = max(worst[name], round(mine[row + "_lsb"], 6))
        if not sample:
            rows.append(f"linearity_untrimmed_full_scale,{where},{mine['untrimmed_full_scale_ma']:.6f},mA,layout")
            rows.append(f"linearity_check_level,{where},{CHECK + mine['inl'][CHECK] + held_shift:.6f},LSB,layout")
            point = mine["untrimmed_full_scale_ma"] * (1 + point_shift)
            rows.append(f"fullscale_untrimmed,{where},{point:.6f},mA,layout")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    report = {"figures": {f"spec.{name}": value for name, value in worst.items()}}
    (folder / "report.json").write_text(json.dumps(report))


RUNS = {
    "tt": {10: 0.05, 40: -0.08},
    "ss": {20: -0.12},
    "ff": {30: 0.07, 31: 0.07},
    "tt sample 1": {5: 0.2},
    "tt sample 2": {50: -0.15, 51: 0.1},
}

# the tia's outputs carry errors of their own, so that its rows differ from the DAC's
TIA_RUNS = {
    "tt": {12: 0.06},
    "ss": {33: -0.09, 44: 0.02},
    "ff": {},
    "tt sample 1": {60: 0.17},
    "tt sample 2": {8: -0.11, 9: -0.11},
}


def run(folder, count):
    result = subprocess.run([sys.executable, str(pathlib.Path(__file__).parent / "recompute.py"), "--run", str(folder),
                             "--expect", str(count)], capture_output=True, text=True)
    return result.returncode, result.stdout


def main():
    failures = []
    base = pathlib.Path(tempfile.mkdtemp(prefix="recompute_test_"))

    def case(name, expect_pass, change=None, runs=RUNS, held_shift=0.0, says=None, point_shift=0.0, tia_runs=None):
        folder = base / name
        write_run(folder, runs, held_shift, point_shift, tia_runs)
        if change:
            change(folder)
        status, output = run(folder, len(runs))
        if (status == 0) != expect_pass or (says and says not in output):
            failures.append(f"{name}: exit {status}\n{output}")

    case("consistent", True)
    case("raw_removed", False, lambda folder: (folder / "spec/linearity/ss/linearity.raw").unlink(), says="ss:")
    case("sample_raw_removed", False, lambda folder: (folder / "spec/linearity/tt_sample_2/linearity.raw").unlink())

    def garble(folder):
        path = folder / "spec/linearity/ff/linearity.raw"
        path.write_text(path.read_text().replace("e-", "x-", 1))
    case("raw_garbled", False, garble)

    def cut(folder):
        path = folder / "spec/linearity/tt/linearity.raw"
        text = path.read_text()
        path.write_text(text[:text.rfind("\n", 0, len(text) // 2)])
    case("raw_cut_short", False, cut)

    def report_off(folder):
        path = folder / "report.json"
        report = json.loads(path.read_text())
        report["figures"]["spec.inl"] += 2e-6
        path.write_text(json.dumps(report))
    case("report_off_past_tolerance", False, report_off)

    # the worst corner must be the largest, in either order of the corners
    def report_least(folder):
        path = folder / "report.json"
        report = json.loads(path.read_text())
        report["figures"]["spec.dnl"] = 0.1
        path.write_text(json.dumps(report))
    case("report_holds_a_lesser_corner", False, report_least, says="worst dnl")
    swapped = dict(RUNS, tt=RUNS["ss"], ss=RUNS["tt"])
    case("corners_swapped", True, runs=swapped)

    # the tia's rows, read from OUTP and OUTN
    def without_outp(folder):
        path = folder / "spec/linearity/ss/linearity.raw"
        path.write_text(path.read_text().replace("v(outp)", "v(other)", 1))
    case("tia_output_missing", False, without_outp, says="no vector v(outp)")

    def outp_garbled(folder):
        path = folder / "spec/linearity/ff/linearity.raw"
        lines = path.read_text().splitlines(True)
        # point 0 opens with its index line after "Values:", then one line a vector
        at = lines.index("Values:\n") + 2 + VECTORS.index("v(outp)")
        lines[at] = "\tnan\n"
        path.write_text("".join(lines))
    case("tia_output_garbled", False, outp_garbled, says="ff:")

    def tia_report_off(folder):
        path = folder / "report.json"
        report = json.loads(path.read_text())
        report["figures"]["spec.tia_inl"] += 2e-6
        path.write_text(json.dumps(report))
    case("tia_report_off_past_tolerance", False, tia_report_off, says="worst tia_inl")

    for row in ("tia_dnl", "tia_inl", "tia_dnl_mismatch", "tia_inl_mismatch"):
        def report_lesser(folder, row=row):
            path = folder / "report.json"
            report = json.loads(path.read_text())
            report["figures"][f"spec.{row}"] = 0.05
            path.write_text(json.dumps(report))
        case(f"report_holds_a_lesser_{row}", False, report_lesser, says=f"worst {row}")

    def tia_value_missing(folder):
        path = folder / "spec/values.csv"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("tia_dnl,ss")))
    case("tia_value_missing", False, tia_value_missing, says="tia_dnl at ss: not in the report")

    def tia_value_is_dac_value(folder):
        path = folder / "spec/values.csv"
        lines = path.read_text().splitlines(True)
        dnl = next(line for line in lines if line.startswith("dnl,tt,")).split(",")[2]
        path.write_text("".join(",".join(line.split(",")[:2] + [dnl] + line.split(",")[3:])
                                if line.startswith("tia_dnl,tt,") else line for line in lines))
    case("tia_value_from_the_currents", False, tia_value_is_dac_value, says="tia_dnl at tt")

    tia_swapped = dict(TIA_RUNS, tt=TIA_RUNS["ss"], ss=TIA_RUNS["tt"])
    case("tia_corners_swapped", True, tia_runs=tia_swapped)
    tia_samples_swapped = dict(TIA_RUNS, **{"tt sample 1": TIA_RUNS["tt sample 2"], "tt sample 2": TIA_RUNS["tt sample 1"]})
    case("tia_samples_swapped", True, tia_runs=tia_samples_swapped)

    # the tia outputs swapped: OUTP - OUTN falls through the staircase
    def outputs_swapped(folder):
        path = folder / "spec/linearity/tt/linearity.raw"
        text = path.read_text()
        path.write_text(text.replace("v(outp)", "v(swap)").replace("v(outn)", "v(outp)").replace("v(swap)", "v(outn)"))
    case("tia_outputs_swapped", False, outputs_swapped, says="OUTP - OUTN does not rise")

    case("values_missing", False, lambda folder: (folder / "spec/values.csv").unlink())
    case("report_missing", False, lambda folder: (folder / "report.json").unlink())
    case("held_within", True, held_shift=0.019)
    case("held_past", False, held_shift=0.021, says="held-code check")
    case("held_past_below", False, held_shift=-0.021)
    case("operating_point_within", True, point_shift=0.00099)
    case("operating_point_past", False, point_shift=0.00101, says="operating point")
    case("operating_point_past_below", False, point_shift=-0.00101)

    def point_missing(folder):
        path = folder / "spec/values.csv"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("fullscale_untrimmed,ss")))
    case("operating_point_missing", False, point_missing, says="ss: no full-scale operating point")

    # full scale that 2 I63 / 63 does not give: IOUT at code 63 halved, IOUTB's share kept
    into, intob = levels({})
    into[-1] /= 2
    case("lsb_against_full_scale", False, runs=dict(RUNS, ff=(into, intob)), says="against 2 I63 / 63")

    shutil.rmtree(base)
    for failure in failures:
        print(f"recompute test: {failure}")
    print(f"recompute test: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
