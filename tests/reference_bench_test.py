import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from stand_in import run_deck

OPAMP = Path("benches/opamp.sp")
HELD = Path("benches/held.sp")
FOLDER = Path("build/tests/reference")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
HEADER = f""".param vdd=1.5
.temp 27
.lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt
"""
VDD = 1.5
VREF = 0.3
# the stand-in current opens with VDD from 1.2 V, which the 10 us supply ramp reaches at 8 us
GATE = (1.2, 8e-6, 2e-6)
STEP = 10e-9

# cases that show a bench defect
MISSES = {}

SPECS = {spec["figure"].split(".", 1)[1]: (spec.get("min"), spec.get("max"))
         for spec in tomllib.loads(Path("signoff/dac6.toml").read_text())["spec"]}
TRIM = tomllib.loads(Path("design/trim.toml").read_text())["trim"]
AIM = 20 * (1 + TRIM["aim_pct"] / 100)
TRIM_STEP = TRIM["step_pct"] / 100

PORTS = "VDD VSS VSSR VREF TRIM0 TRIM1 TRIM2 TRIM3 IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 VSC VLIM"
CODE = ("bcode code VSS v=8*u(v(TRIM3,VSS)-0.75)+4*u(v(TRIM2,VSS)-0.75)"
        "+2*u(v(TRIM1,VSS)-0.75)+u(v(TRIM0,VSS)-0.75)")
BIAS_CELL = """.subckt bias_cell VDD VSS ROW ROWP COL CLK VLIM VSC VBN VBC IOUT IOUTB
rbc VBC VSS 30k
rbn VBN VSS 100k
.ends
"""

# levels of the probed nodes; LOW gives every margin less than HIGH does
LEVELS = {"t0": 0.30, "pg": 0.55, "d0": 0.60, "g": 0.90, "fold_r": 0.25, "ncbias": 0.85,
          "load_r": 1.10, "pcbias": 0.45}
LOW = {"t0": 0.45, "pg": 0.70, "d0": 0.75, "g": 0.90, "fold_r": 0.45, "ncbias": 1.05,
       "load_r": 1.00, "pcbias": 0.35}
HIGH = {"t0": 0.20, "pg": 0.45, "d0": 0.60, "g": 0.95, "fold_r": 0.10, "ncbias": 0.70,
        "load_r": 1.15, "pcbias": 0.50}
WIDE0 = dict(LEVELS, t0=0.05, pg=0.30, d0=1.40)
WIDE15 = dict(LEVELS, t0=0.02, pg=0.27, d0=1.42)
BIASES = {"levels": LEVELS, "low": LOW, "high": HIGH, "wide0": WIDE0, "wide15": WIDE15}
PROBED = sorted(set(re.findall(r"xref\.(\w+)", OPAMP.read_text())) - {"sense", "vbcr"})


def code(**settings):
    return {"a0": 1000.0, "f1": 1e3, "f2": 1e6, "ua": 20.0, "tau": 0.2e-6, "levels": "levels",
            "match": 0.0} | settings


def chain(tag, a0, f1, f2):
    return [
        f"g{tag}1 VSS {tag}1 err VSS {a0 / 1e3:.6g}",
        f"r{tag}1 {tag}1 VSS 1k",
        f"c{tag}1 {tag}1 VSS {1 / (2 * math.pi * f1 * 1e3):.6g}",
        f"e{tag}2 {tag}2 VSS {tag}1 VSS 1",
        f"r{tag}2 {tag}2 {tag}3 1k",
        f"c{tag}3 {tag}3 VSS {1 / (2 * math.pi * f2 * 1e3):.6g}",
    ]


def reference(low, high, current=True, drop=()):
    """the block at codes 0 and 15: the sensed tap closes a two-pole loop on VREF, IB0 lags a
    current set by VREF once VDD is up, and the probed nodes sit at fixed levels"""
    lines = [f".subckt reference {PORTS}", CODE, "bsel sel VSS v=v(code,VSS)/15",
             "berr err VSS v=v(VREF,VSS)-v(sense,VSS)"]
    lines += chain("a", low["a0"], low["f1"], low["f2"])
    lines += chain("b", high["a0"], high["f1"], high["f2"])
    lines.append("bsense sense VSS v=v(a3,VSS)*(1-v(sel,VSS))+v(b3,VSS)*v(sel,VSS)")

    start = GATE[0]
    lines += [
        f"bx x VSS v=({low['ua']}+{high['ua'] - low['ua']}*v(sel,VSS))*v(VREF,VSS)/{VREF}"
        f"*min(max((v(VDD,VSS)-{start})/{VDD - start},0),1)",
        "rx0 x y0 1k",
        f"cx0 y0 VSS {low['tau'] / 1e3:.6g}",
        "rx15 x y15 1k",
        f"cx15 y15 VSS {high['tau'] / 1e3:.6g}",
    ]
    if current:
        lines.append("bib VDD IB0 i=1u*(v(y0,VSS)*(1-v(sel,VSS))+v(y15,VSS)*v(sel,VSS))")

    at0, at15 = BIASES[low["levels"]], BIASES[high["levels"]]
    nodes = {name: (at0.get(name, 0.5), at15.get(name, 0.5)) for name in PROBED}
    nodes["vbcr"] = (at0["d0"] - low["match"], at15["d0"] - high["match"])
    for name, (level0, level15) in nodes.items():
        if name not in drop:
            lines.append(f"b{name} {name} VSS v={level0}+{level15 - level0:.6g}*v(sel,VSS)")
    lines += ["rsc VSC VSS 100k", "rlim VLIM VSS 100k", ".ends"]
    return "\n".join(lines) + "\n" + BIAS_CELL


def trimmed(current):
    """the block as its IB0 current only, in uA, a B-source expression of code, temper and VDD that
    scales with VREF as the string's current does"""
    return "\n".join([f".subckt reference {PORTS}", CODE, f"bib VDD IB0 i=1u*({current})*v(VREF,VSS)/{VREF}",
                      "rsc VSC VSS 100k", "rlim VLIM VSS 100k", ".ends"]) + "\n" + BIAS_CELL


def deck(bench, dut):
    title, body = bench.read_text().split("\n", 1)
    return f"{title}\n{HEADER}{dut}{body}"


def oracle(temperature):
    """the benches' own replicas and string copies on fixed sources, for the V_dsat and string
    currents that the stand-in levels give"""
    opamp = OPAMP.read_text()
    held = HELD.read_text()
    lines = [f"reference oracle at {temperature} C", HEADER.replace(".temp 27", f".temp {temperature}"),
             f"vdd vdd 0 {VDD}"]
    lines += [line for line in held.splitlines() if re.match(r"(vbase|vseg|xs\w*)\s", line)]
    control = [".control", "set numdgt=10", "op", "echo bias string", "print i(vbase) i(vseg)"]
    if temperature == 27:
        lines += [f"vn_{name} xref.{name} 0 {LEVELS.get(name, 0.5)}" for name in PROBED]
        lines += [line for line in opamp.splitlines()
                  if re.match(r"(e\w+\s.*xref\.|x\w+\s.*sky130_fd_pr__[np]fet)", line)]
        saved = " ".join(dict.fromkeys(re.findall(r"@m\.\S+\[vdsat\]", opamp)))
        lines += [".save all", f".save {saved}"]
        for label, levels in BIASES.items():
            control += [f"alter vn_{name} dc = {levels.get(name, 0.5)}" for name in PROBED]
            control += ["op", f"echo bias {label}", f"print {saved}"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, text):
    return run_deck(FOLDER / name, text, "(?:ref|opamp)_")


def oracle_values(log):
    values, label = {}, None
    for line in log.splitlines():
        if line.startswith("bias "):
            label = line.split()[1]
            values[label] = {}
        match = re.match(r"^(?:@m\.(\w+)\.\S+|i\((\w+)\))\s*=\s*(\S+)$", line.strip())
        if match and label:
            values[label][match.group(1) or match.group(2)] = float(match.group(3))
    return values


def margins(levels, dsat):
    return {
        "ref_pass_margin_mv": 1e3 * (levels["d0"] - levels["t0"] - dsat["xrpa"]),
        "ref_input_margin_mv": 1e3 * (VDD - levels["d0"] - abs(dsat["xrpi"])),
        "opamp_out_low_margin_mv": 1e3 * (levels["pg"] - levels["fold_r"] - dsat["xrnc"]),
        "opamp_out_high_margin_mv": 1e3 * (levels["load_r"] - levels["pg"] - abs(dsat["xrpc"])),
    }


def loop_figures(settings):
    a0, f1, f2 = settings["a0"], settings["f1"], settings["f2"]

    def magnitude(frequency):
        return a0 / math.sqrt((1 + (frequency / f1) ** 2) * (1 + (frequency / f2) ** 2))

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / f1)) - math.degrees(math.atan(low / f2))
    return 20 * math.log10(magnitude(100)), margin


def startup(tau):
    # a lag of a ramp T long ends tau (1 - e^(-T/tau)) / T of the step short, and that then decays with tau
    _, begin, ramp = GATE
    return begin + ramp + tau * math.log(tau / ramp * (1 - math.exp(-ramp / tau)) / 0.02)


def settle(tau):
    return STEP + tau * math.log(100 * tau / STEP * (1 - math.exp(-STEP / tau)))


def held_current(temperature, supply, held_code=13):
    dt = temperature - 27
    dv = supply - 1.5
    return 20.05 + 0.4 * (held_code - 13) + 0.02 * dt + 2e-4 * dt * dt + 0.6 * dv + 4e-3 * dt * dv


def uncompensated(temperature, held_code=13):
    currents = references[temperature]["string"]
    return VREF / (0.25 / -currents["vbase"] + (15 - held_code) * 0.02 / -currents["vseg"])


LOOP0 = code(a0=1000, f1=1e3, f2=1e6)
LOOP15 = code(a0=3000, f1=2e3, f2=1e7)
PICKS = {
    "opamp_picks_low": (("low", "high"), (-6e-3, 2e-3), (18, 22)),
    "opamp_picks_high": (("high", "low"), (-2e-3, 6e-3), (19, 21)),
    "opamp_wide_margins": (("wide0", "wide15"), (0, 0), (20, 20)),
}
FAR = code(a0=1e4, f1=1e7, f2=1e10)

jobs = {
    "opamp_loop": reference(LOOP0, LOOP15),
    "opamp_settle": reference(code(ua=18, tau=0.2e-6), code(ua=22, tau=0.5e-6)),
    "opamp_no_current": reference(code(), code(), current=False),
    "opamp_slow_current": reference(code(tau=30e-6), code(tau=30e-6)),
    "opamp_no_unity": reference(FAR, FAR),
    "opamp_missing_node": reference(code(match=3e-3), code(match=3e-3), drop=("vbcr",)),
    "opamp_garbled": reference(code(), code()).split(".ends", 1)[0].replace("bsense", "bsense ("),
}
for case, (levels, matches, currents) in PICKS.items():
    jobs[case] = reference(code(levels=levels[0], match=matches[0], ua=currents[0]),
                           code(levels=levels[1], match=matches[1], ua=currents[1]))
jobs = {case: deck(OPAMP, dut) for case, dut in jobs.items()}

held_jobs = {
    "held_below": trimmed(f"{AIM}+0.25*(v(code,VSS)-7.4)+0.02*(temper-27)"),
    "held_above": trimmed(f"{AIM}+0.25*(v(code,VSS)-7.6)+0.02*(temper-27)"),
    "held_percent": trimmed("20.05+0.4*(v(code,VSS)-13)+0.02*(temper-27)+2e-4*(temper-27)*(temper-27)"
                            "+0.6*(v(VDD,VSS)-1.5)+4e-3*(temper-27)*(v(VDD,VSS)-1.5)"),
    "held_no_current": trimmed("0"),
    "held_garbled": trimmed("20+").replace(".ends", "", 1),
}
jobs |= {case: deck(HELD, dut) for case, dut in held_jobs.items()}
jobs |= {f"oracle_{temperature}": oracle(temperature) for temperature in (0, 27, 70)}

with ThreadPoolExecutor(max_workers=4) as pool:
    results = dict(zip(jobs, pool.map(lambda item: run(*item), jobs.items())))
references = {temperature: oracle_values(results[f"oracle_{temperature}"][1]) for temperature in (0, 27, 70)}
dsat = references[27]
cases = {case: [] for case in jobs if not case.startswith("oracle")}


def expect(case, figure, want, tolerance=0.0):
    got = results[case][0].get(figure)
    if want is None:
        if got is not None:
            cases[case].append(f"{figure} = {got}, expected none")
    elif got is None or not abs(got - want) <= tolerance:
        cases[case].append(f"{figure} = {got}, expected {want:.6g} within {tolerance:g}")


def expect_failure(case, figure):
    # a figure fails when it is missing, when ngspice stops with an error, or when it is outside its limits
    figures, _, status = results[case]
    value = figures.get(figure)
    if value is None or status != 0:
        return
    low, high = SPECS.get(figure, (None, None))
    if (low is None or value >= low) and (high is None or value <= high):
        cases[case].append(f"{figure} = {value} passes its limits and ngspice exits with {status}")


# loop gain at 100 Hz and phase margin
for number, settings in ((0, LOOP0), (15, LOOP15)):
    gain, margin = loop_figures(settings)
    expect("opamp_loop", f"opamp_gain_code{number}_db", 20 * math.log10(settings["a0"]), 0.2)
    expect("opamp_loop", f"opamp_gain_code{number}_db", gain, 0.01)
    expect("opamp_loop", f"opamp_pm_code{number}_deg", margin, 1.0)

# start-up and settling
for number, ua, tau in ((0, 18, 0.2e-6), (15, 22, 0.5e-6)):
    expect("opamp_settle", f"ref_current_code{number}_ua", ua, 1e-3)
    expect("opamp_settle", f"ref_startup_code{number}_us", startup(tau) * 1e6, 0.05 * tau * 1e6)
    expect("opamp_settle", f"ref_settle_code{number}_us", settle(tau) * 1e6, 0.05 * settle(tau) * 1e6)

# least margins and the largest mismatch; figures cross as strings of six digits
for case, (levels, matches, currents) in PICKS.items():
    at0 = margins(BIASES[levels[0]], dsat[levels[0]])
    at15 = margins(BIASES[levels[1]], dsat[levels[1]])
    for figure in at0:
        if case != "opamp_wide_margins" and (at0[figure] < at15[figure]) != (levels[0] == "low"):
            cases[case].append(f"the stand-in does not order {figure} as meant")
        expect(case, figure, min(at0[figure], at15[figure]), 0.01)
    expect(case, "ref_drain_match_mv", max(matches, key=abs) * 1e3, 1e-3)
    top = BIASES[levels[1]]
    expect(case, "ref_branch_v", VDD - top["g"] + dsat[levels[1]]["xrpa"] + top["t0"], 1e-5)
    for number, index in ((0, 0), (15, 1)):
        expect(case, f"opamp_out_code{number}_v", BIASES[levels[index]]["pg"], 1e-6)
        expect(case, f"ref_current_code{number}_ua", currents[index], 1e-3)

# missing or garbled inputs
for number in (0, 15):
    for figure in (f"ref_startup_code{number}_us", f"ref_settle_code{number}_us"):
        expect_failure("opamp_no_current", figure)
        expect_failure("opamp_slow_current", figure)
    expect("opamp_no_unity", f"opamp_pm_code{number}_deg", None)
if "loop gain never falls to 1" not in results["opamp_no_unity"][1]:
    cases["opamp_no_unity"].append("the missing phase margin was not reported")
expect_failure("opamp_missing_node", "ref_drain_match_mv")
for figure in SPECS:
    if figure.startswith(("ref_current", "opamp_", "ref_branch", "ref_pass", "ref_input", "ref_drain",
                          "ref_startup", "ref_settle")):
        expect_failure("opamp_garbled", figure)
for figure in ("ref_held_cold_pct", "ref_held_hot_pct", "ref_held_low_pct", "ref_held_high_pct"):
    expect_failure("held_no_current", figure)
    expect_failure("held_garbled", figure)

# nearest code either side of 20 uA; codes 7 and 8 between them restore every trim line
for case, number, ua in (("held_below", 7, AIM - 0.1), ("held_above", 8, AIM + 0.1)):
    expect(case, "ref_held_code", number)
    expect(case, "ref_held_ua", ua, 1e-4)
    expect(case, "ref_held_cold_pct", -0.02 * 27 / ua * 100, 1e-3)
    expect(case, "ref_held_hot_pct", 0.02 * 43 / ua * 100, 1e-3)
    # the part at a step's midpoint: half a step below and above the aim at 27 C, then at 0 C the
    # stand-in's 0.02 uA/K scaled with VREF
    for side, sign in (("low", -1), ("high", 1)):
        target = AIM * (1 + sign * TRIM_STEP / 2)
        expect(case, f"ref_held_mid_{side}_pct", (target / 20 - 1) * 100, 1e-3)
        cold = target * (ua - 0.02 * 27) / ua
        expect(case, f"ref_held_mid_{side}_cold_pct", (cold / 20 - 1) * 100, 1e-3)

# code 13 held over temperature and supply
expect("held_percent", "ref_held_code", 13)
expect("held_percent", "ref_held_ua", held_current(27, 1.5), 1e-4)
for name, temperature, supply in (("cold", 0, 1.5), ("hot", 70, 1.5), ("low", 27, 1.35), ("high", 27, 1.65),
                                  ("cold_low", 0, 1.35), ("cold_high", 0, 1.65), ("hot_low", 70, 1.35),
                                  ("hot_high", 70, 1.65)):
    want = (held_current(temperature, supply) / held_current(27, 1.5) - 1) * 100
    expect("held_percent", f"ref_held_{name}_pct", want, 1e-3)
for name, temperature in (("cold", 0), ("hot", 70)):
    expect("held_percent", f"ref_string_{name}_pct", (uncompensated(temperature) / uncompensated(27) - 1) * 100, 1e-3)

failures = 0
for case, missed in cases.items():
    if case in MISSES:
        if missed:
            print(f"reference bench test: MISS {case}, {MISSES[case]}")
        for line in missed:
            print(f"reference bench test: MISS {case}: {line}")
        if not missed:
            print(f"reference bench test: {case} now passes, take it off the list of misses")
            failures += 1
        continue
    for line in missed:
        print(f"reference bench test: {case}: {line}")
    failures += bool(missed)
print(f"reference bench test: {len(cases) - failures} of {len(cases)} cases as expected, "
      f"{len(MISSES)} of them listed misses")
sys.exit(1 if failures else 0)
