#!/usr/bin/env python3
import sys

ROWS = 8
COLUMNS = 9
BIAS_COLUMN = 4
PERIOD = 50e-9
EDGE = 0.3e-9
LEAD_IN = 1


def level(high, time):
    return f"{time * 1e9:.2f}n {'{vdd}' if high else '0'}"


def line_source(name, node, states):
    points = ["0 0"]
    for code, high in enumerate(states):
        start = (code + LEAD_IN) * PERIOD + 1e-9
        previous = states[code - 1] if code else False
        if high != previous:
            points.append(level(previous, start))
            points.append(level(high, start + EDGE))
    return f"{name} {node} 0 pwl({' '.join(points)})"


def main(path):
    codes = range(64)
    lines = [
        "bigsteer staircase probe: the unit-cell matrix through 64 codes at 20 MS/s",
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
        "* thermometer lines: rows full below code // 8, columns below code % 8 in the next row",
    ]
    for row in range(ROWS):
        lines.append(line_source(f"vrow{row}", f"row{row}", [row < code // 8 for code in codes]))
    for column in range(ROWS):
        lines.append(line_source(f"vcol{column}", f"col{column}", [column < code % 8 for code in codes]))

    lines += ["", "* matrix"]
    for row in range(ROWS):
        lines.append(f"iref{row} vdd vbc{row} {{iunit}}")
        below = f"row{row - 1}" if row else "vdd"
        for column in range(COLUMNS):
            name = f"x{row}_{column}"
            if column == BIAS_COLUMN:
                lines.append(f"{name} vdd 0 0 0 0 0 vlim vsc vbn{row} vbc{row} iout ioutb bias_cell")
                continue
            logical = column if column < BIAS_COLUMN else column - 1
            source_gate = "0" if row == ROWS - 1 and logical == ROWS - 1 else f"vbn{row}"
            lines.append(
                f"{name} vdd 0 row{row} {below} col{logical} clk vlim vsc {source_gate} vbc{row} "
                f"iout ioutb unit_cell"
            )

    stop = (64 + LEAD_IN + 1) * PERIOD
    lines += [
        "",
        ".save i(vout) i(voutb)",
        ".options klu",
        f".tran 1n {stop * 1e9:.0f}n",
        "",
        ".control",
        "run",
        f"meas tran top avg i(vout) from={stop * 1e9 - 5:.0f}n to={stop * 1e9:.0f}n",
        f"meas tran bottom avg i(vout) from={(LEAD_IN + 1) * PERIOD * 1e9 - 5:.0f}n to={(LEAD_IN + 1) * PERIOD * 1e9:.0f}n",
        "let probe_full_scale_ma = (bottom-top)*1e3",
        "print probe_full_scale_ma",
        "rusage totaltime",
        ".endc",
        ".end",
    ]
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches/staircase_probe.sp")
