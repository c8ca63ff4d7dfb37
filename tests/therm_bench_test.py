import sys
from pathlib import Path

from stand_in import run_deck

BENCH = Path("benches/therm.sp")
FOLDER = Path("build/tests/therm")
EDGE = 0.1  # half the stand-in's 0.2 ns output ramp, added to each set delay
# an XSPICE event lands on the bench's next 0.1 ns output point, so a stand-in delay reads up to 0.1 ns long
LAG = 0.1


def standin(up, down, setup, stuck=()):
    """therm3 as ideal logic: the code's thermometer lines reach the flops after `setup` ns,
    and each output follows the rising CLK edge by its own delays (ns)."""
    lines = [
        ".subckt therm3 VDD VSS CLK B0 B1 B2 T1 T2 T3 T4 T5 T6 T7",
        "rload VDD VSS 150k",
        "bcode code VSS v=4*u(v(B2,VSS)-0.75)+2*u(v(B1,VSS)-0.75)+u(v(B0,VSS)-0.75)",
        "aclk [CLK] [ck] clock",
        ".model clock adc_bridge(in_low=0.75 in_high=0.75 rise_delay=1p fall_delay=1p)",
        ".model level adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)",
        f".model path d_buffer(rise_delay={setup}n fall_delay={setup}n)",
        ".model flop d_dff(clk_delay=1p rise_delay=1p fall_delay=1p)",
        ".model line dac_bridge(out_low=0 out_high=1.5 t_rise=0.2n t_fall=0.2n)",
    ]
    for k in range(1, 8):
        lines += [
            f"bd{k} d{k} VSS v=u(v(code,VSS)-{k - 0.5})",
            f"aadc{k} [d{k}] [e{k}] level",
            f"apath{k} e{k} f{k} path",
            f"aff{k} f{k} ck null null q{k} qb{k} flop",
            f"aout{k} q{k} r{k} out{k}",
            f".model out{k} d_buffer(rise_delay={up[k - 1]}n fall_delay={down[k - 1]}n)",
        ]
        if k in stuck:
            lines.append(f"rstuck{k} T{k} VSS 1k")
        else:
            lines.append(f"adac{k} [r{k}] [T{k}] line")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run(name, dut):
    title, body = BENCH.read_text().split("\n", 1)
    figures, log, _ = run_deck(FOLDER / name, f"{title}\n{dut}{body}", "therm_")
    return figures, log


def near(value, expected, tolerance):
    return value is not None and abs(value - expected) <= tolerance


def delay(set_ns):
    return (set_ns + EDGE + LAG / 2, LAG / 2 + 0.01)


flat = [1.5] * 7
cases = []

# worst and least from the first outputs, then from the last ones
up = [1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2]
down = [3.0, 0.8, 1.5, 1.5, 1.5, 1.5, 1.5]
cases.append(("first_outputs", standin(up, down, 3), {
    "therm_wrong": (0, 0), "therm_clk_q_ns": delay(3.0), "therm_clk_q_min_ns": delay(0.8),
    "therm_setup_margin_ns": (22.0 - 0.05, 0.05), "therm_supply_ua": (10.0, 0.1)}))
up = flat[:6] + [4.0]
down = flat[:3] + [0.5] + flat[4:]
cases.append(("last_outputs", standin(up, down, 8), {
    "therm_wrong": (0, 0), "therm_clk_q_ns": delay(4.0), "therm_clk_q_min_ns": delay(0.5),
    "therm_setup_margin_ns": (17.0 - 0.05, 0.05)}))

# outputs are read 24 ns after the start of each CLK edge, 23.75 ns after its midpoint:
# an output that has just settled there, and one that has just not
cases.append(("late_inside", standin(flat[:2] + [23.3] + flat[3:], flat, 3), {
    "therm_wrong": (0, 0), "therm_clk_q_ns": delay(23.3)}))
cases.append(("late_past", standin(flat[:2] + [23.9] + flat[3:], flat, 3), {
    "therm_wrong": (1, 0)}))

# an output that never moves: codes 6 and 7 read wrong twice each, and no delay is given
cases.append(("stuck_output", standin(flat, flat, 3, stuck=(6,)), {
    "therm_wrong": (4, 0), "therm_clk_q_ns": None, "therm_clk_q_min_ns": None}))

# no therm3 at all
cases.append(("missing_dut", "", {"therm_wrong": None, "therm_clk_q_ns": None}))

failures = []
for name, dut, expected in cases:
    figures, log = run(name, dut)
    for figure, want in expected.items():
        got = figures.get(figure)
        if want is None:
            if got is not None:
                failures.append(f"{name}: {figure} = {got}, expected none")
        elif not near(got, *want):
            failures.append(f"{name}: {figure} = {got}, expected {want[0]} within {want[1]}")
    if name == "stuck_output" and "no clock-to-output delay" not in log:
        failures.append(f"{name}: the missing edge was not reported")

for failure in failures:
    print(f"therm bench test: {failure}")
print(f"therm bench test: {len(cases) - len({f.split(':')[0] for f in failures})} of {len(cases)} cases as expected")
sys.exit(1 if failures else 0)
