import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from stand_in import run_deck

BENCH = Path("benches/dac6.sp")
FOLDER = Path("build/tests/dac6")
HEADER = ".param vdd=1.5\n"
CODES = (0, 1, 7, 8, 21, 42, 56, 63)
UNIT = 20e-6
LEAK = 5e-9
SUPPLY = (0.3e-3, 2e-6)

SPECS = {spec["figure"].split(".", 1)[1]: (spec.get("min"), spec.get("max"))
         for spec in tomllib.loads(Path("signoff/dac6.toml").read_text())["spec"]
         if spec["figure"].startswith("dac6.")}


def standin(errors=None, short=None):
    """dac6 as ideal sources: each bit is captured on the rising CLK edge and passed to the
    outputs on the falling one. errors maps a code to a fraction of its IOUT current that is
    steered from IOUTB, and short = (code, fraction) takes that fraction of full scale off IOUTB
    at one code."""
    errors = errors or {}
    lines = [
        ".subckt dac6 VDD VSS D0 D1 D2 D3 D4 D5 CLK TRIM0 TRIM1 TRIM2 TRIM3 VREF IOUT IOUTB",
        ".model level adc_bridge(in_low=0.75 in_high=0.75 rise_delay=1p fall_delay=1p)",
        ".model invert d_inverter(rise_delay=1p fall_delay=1p)",
        ".model flop d_dff(clk_delay=1p rise_delay=1p fall_delay=1p)",
        ".model line dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)",
        "aclk [CLK] [ck] level",
        "ainv ck ckb invert",
    ]
    for bit in range(6):
        lines += [
            f"ad{bit} [D{bit}] [in{bit}] level",
            f"af{bit} in{bit} ck null null q{bit} qb{bit} flop",
            f"al{bit} q{bit} ckb null null l{bit} lb{bit} flop",
            f"ao{bit} [l{bit}] [c{bit}] line",
        ]
    code = "+".join(f"{2 ** bit}*v(c{bit},VSS)" for bit in range(6))
    trim = "+".join(f"{2 ** bit}*u(v(TRIM{bit},VSS)-0.75)" for bit in range(4))
    lines += [
        f"bcode code VSS v={code}",
        f"btrim trim VSS v={trim}",
        f"bunit unit VSS v={UNIT}*v(VREF,VSS)/0.3+{UNIT / 80}*(v(trim,VSS)-8)",
    ]
    scale = "".join(f"+{fraction}*u(0.5-abs(v(code,VSS)-{number}))" for number, fraction in errors.items())
    lines.append(f"bout IOUT VSS i={LEAK}+v(unit,VSS)*v(code,VSS)*(1{scale})")
    taken = ""
    if short:
        taken = f"-{short[1]}*63*v(unit,VSS)*u(0.5-abs(v(code,VSS)-{short[0]}))"
    lines.append(f"boutb IOUTB VSS i=v(unit,VSS)*(63-v(code,VSS)*(1{scale})){taken}")
    lines += [f"bsupply VDD VSS i={SUPPLY[0]}+{SUPPLY[1]}*v(code,VSS)", ".ends"]
    return "\n".join(lines) + "\n"


def deck(dut, stop=None):
    title, body = BENCH.read_text().split("\n", 1)
    if stop:
        body, count = re.subn(r"^\.tran 0\.1n \S+", f".tran 0.1n {stop}", body, flags=re.M)
        assert count == 1
    return f"{title}\n{HEADER}{dut}{body}"


def run(name, text):
    figures, log, _ = run_deck(FOLDER / name, text, "dac6_")
    return figures, log


def expected(errors=None, short=None):
    errors = errors or {}
    into = {code: LEAK + UNIT * code * (1 + errors.get(code, 0.0)) for code in CODES}
    other = {code: UNIT * (63 - code * (1 + errors.get(code, 0.0))) for code in CODES}
    if short:
        other[short[0]] -= short[1] * 63 * UNIT
    full = into[63]
    figures = {f"dac6_error_code{code}_pct": (into[code] / (code * full / 63) - 1) * 100 for code in CODES[1:-1]}
    sums = [(into[code] + other[code]) / full - 1 for code in CODES]
    figures |= {
        "dac6_full_scale_ma": full * 1e3,
        "dac6_sum_error_pct": max(sums, key=abs) * 100,
        "dac6_zero_ua": into[0] * 1e6,
        "dac6_supply_code0_ma": SUPPLY[0] * 1e3,
        "dac6_supply_code63_ma": (SUPPLY[0] + 63 * SUPPLY[1]) * 1e3,
    }
    return figures


def within(figure, value):
    low, high = SPECS[figure]
    return (low is None or value >= low) and (high is None or value <= high)


# the stand-in's code reaches its outputs about 0.5 ns after the latching edge, which moves the
# supply of code 63 by 0.14 uA; a period misplaced by one code would move it by 14 uA
TOLERANCES = {"pct": 0.01, "ma": 5e-4, "ua": 1e-3}

cases = {
    "correct": ({}, None, None),
    "code21_high_3pct": ({21: 0.03}, None, None),
    "code21_high_1p9pct": ({21: 0.019}, None, None),
    "code1_low_3pct": ({1: -0.03}, None, None),
    "code56_low_1p9pct": ({56: -0.019}, None, None),
    "sum_short_0p6pct": ({}, (42, 0.006), None),
    "sum_short_0p4pct": ({}, (42, 0.004), None),
    "missing_window": ({}, None, "510n"),
}
failing = {
    "code21_high_3pct": {"dac6_error_code21_pct"},
    "code1_low_3pct": {"dac6_error_code1_pct"},
    "sum_short_0p6pct": {"dac6_sum_error_pct"},
}

jobs = {name: deck(standin(errors, short), stop) for name, (errors, short, stop) in cases.items()}
jobs["missing_dut"] = deck("")
with ThreadPoolExecutor(max_workers=4) as pool:
    results = dict(zip(jobs, pool.map(lambda item: run(*item), jobs.items())))

problems = {name: [] for name in jobs}
if set(SPECS) != set(expected()):
    problems["correct"].append(f"rows of signoff/dac6.toml {sorted(SPECS)} are not the bench's figures")
for name, (errors, short, stop) in cases.items():
    figures, log = results[name]
    want = expected(errors, short)
    for figure in SPECS:
        got = figures.get(figure)
        if stop:
            if got is not None:
                problems[name].append(f"{figure} = {got} with its window missing")
            continue
        if got is None:
            problems[name].append(f"{figure} missing")
            continue
        tolerance = TOLERANCES[figure.rsplit("_", 1)[1]]
        if abs(got - want[figure]) > tolerance:
            problems[name].append(f"{figure} = {got}, expected {want[figure]:.6g} within {tolerance:g}")
        if within(figure, got) == (figure in failing.get(name, ())):
            verdict = "passes" if within(figure, got) else "fails"
            problems[name].append(f"{figure} = {got} {verdict} its row")
    if stop and "before the window of code 63 closed" not in log:
        problems[name].append("ngspice did not report the missing window")

figures, _ = results["missing_dut"]
if figures:
    problems["missing_dut"].append(f"figures printed without a dac6: {sorted(figures)}")

for name, missed in problems.items():
    for line in missed:
        print(f"dac6 bench test: {name}: {line}")
passed = sum(not missed for missed in problems.values())
print(f"dac6 bench test: {passed} of {len(problems)} cases as expected")
sys.exit(0 if passed == len(problems) else 1)
