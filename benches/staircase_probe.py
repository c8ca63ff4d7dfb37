#!/usr/bin/env python3
import argparse

LINES = 7
CODES = 64
PERIOD = 50.0
EDGE = 0.3
LEAD_IN = 1
WINDOW = 5.0


def level(high, time):
    return f"{time:.2f}n {'{vdd}' if high else '0'}"


def line_source(name, node, states):
    points = ["0 0"]
    for code, high in enumerate(states):
        start = (code + LEAD_IN) * PERIOD + 1.0
        previous = states[code - 1] if code else False
        if high != previous:
            points.append(level(previous, start))
            points.append(level(high, start + EDGE))
    return f"{name} {node} 0 pwl({' '.join(points)})"


def window(code):
    """The last 5 ns before the falling CLK edge that latches the next code."""
    end = (code + LEAD_IN + 1) * PERIOD + PERIOD / 2
    return end - WINDOW, end


def deck(step_cap, trtol, reltol):
    codes = range(CODES)
    lines = [
        "bigsteer staircase probe: the tiled matrix through 64 codes at 20 MS/s",
        "* written by benches/staircase_probe.py",
        "",
        ".param iunit=20u vout=0.9 vsc=0.7 vlim=1.25",
        "",
        "vdd vdd 0 {vdd}",
        "vsc vsc 0 {vsc}",
        "vlim vlim 0 {vlim}",
        "vout iout 0 {vout}",
        "voutb ioutb 0 {vout}",
        "vclk clk 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)",
        "",
        "* thermometer lines from bench sources, changing just after the rising edge as the decoders' would",
    ]
    for line in range(LINES):
        lines.append(line_source(f"vrow{line}", f"r{line}", [line < code // 8 for code in codes]))
    for line in range(LINES):
        lines.append(line_source(f"vcol{line}", f"c{line}", [line < code % 8 for code in codes]))

    lines += ["", "* a time point at each edge of every window"]
    corners = ["0 0"]
    for code in codes:
        start, end = window(code)
        corners += [f"{start:.1f}n 0", f"{end:.1f}n 0"]
    lines.append(f"vwindow window 0 pwl({' '.join(corners)})")

    lines += ["", "* one mirror output per row"]
    for line in range(LINES + 1):
        lines.append(f"iref{line} vdd vbc{line} {{iunit}}")
    rows = " ".join(f"r{line}" for line in range(LINES))
    columns = " ".join(f"c{line}" for line in range(LINES))
    biases = " ".join(f"vbc{line}" for line in range(LINES + 1))
    lines.append(f"xmatrix vdd 0 {rows} {columns} clk vlim vsc {biases} iout ioutb matrix")

    stop = window(CODES - 1)[1]
    options = ".options klu" + (f" trtol={trtol:g}" if trtol else "") + (f" reltol={reltol:g}" if reltol else "")
    lines += [
        "",
        ".save i(vout) i(voutb)",
        options,
        f".tran 0.1n {stop:.0f}n 0 {step_cap:g}n",
        "",
        ".control",
        "run",
    ]
    for code in codes:
        start, end = window(code)
        lines.append(f"meas tran level{code} avg i(vout) from={start:.1f}n to={end:.1f}n")
    lines += [
        "let lsb = (level0 - level63) / 63",
        "let probe_full_scale_ma = (level0 - level63) * 1e3",
        "print probe_full_scale_ma",
    ]
    for code in codes:
        lines.append(f"let probe_level{code:02d}_lsb = (level0 - level{code}) / lsb")
        lines.append(f"print probe_level{code:02d}_lsb")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="?", default="benches/staircase_probe.sp")
    parser.add_argument("--step-cap", type=float, default=10.0, help="largest time step in ns")
    parser.add_argument("--trtol", type=float, default=40.0, help="ngspice trtol, 0 for its default")
    parser.add_argument("--reltol", type=float, default=3e-3, help="ngspice reltol, 0 for its default")
    options = parser.parse_args()
    with open(options.out, "w") as out:
        out.write(deck(options.step_cap, options.trtol, options.reltol))


if __name__ == "__main__":
    main()
