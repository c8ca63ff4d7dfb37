#!/usr/bin/env python3
"""CPU time of every ngspice run, sampled from /proc while the sign-off runs (watch), and each
bench's runs summed from those samples (report)."""
import argparse
import csv
import os
import pathlib
import signal
import sys
import time

FIELDS = ["pid", "folder", "cpu_seconds"]


def ngspice_processes():
    """(pid, working folder, CPU seconds) of every ngspice process that can be read now."""
    ticks = os.sysconf("SC_CLK_TCK")
    found = []
    for entry in pathlib.Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            folder = os.readlink(entry / "cwd")
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        if name != "ngspice":
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        found.append((int(entry.name), folder, (int(fields[11]) + int(fields[12])) / ticks))
    return found


def write_samples(path, samples):
    partial = path.with_suffix(".part")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for (pid, folder), seconds in sorted(samples.items()):
            writer.writerow([pid, folder, f"{seconds:.2f}"])
    partial.replace(path)


def watch(path, polls):
    """Sample once a second and keep each run's last reading. A run's last second is lost, which is
    small against runs of minutes."""
    samples = {}
    stopped = []
    signal.signal(signal.SIGTERM, lambda *_: stopped.append(True))
    count = 0
    while not stopped and (polls is None or count < polls):
        for pid, folder, seconds in ngspice_processes():
            samples[(pid, folder)] = seconds
        count += 1
        if count % 30 == 0:
            write_samples(path, samples)
        time.sleep(1)
    write_samples(path, samples)
    return 0


def read_samples(path):
    """Runs keyed by folder, with their CPU seconds; a garbled file is refused."""
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise ValueError(f"{path}: the header is not {','.join(FIELDS)}")
        runs = {}
        for line, row in enumerate(reader, start=2):
            try:
                seconds = float(row["cpu_seconds"])
                int(row["pid"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: unreadable row {row}") from None
            if not row["folder"] or seconds < 0:
                raise ValueError(f"{path}:{line}: unreadable row {row}")
            folder = pathlib.Path(row["folder"]).resolve()
            runs[folder] = runs.get(folder, 0.0) + seconds
    return runs


def summary(runs, spec):
    """Per bench under `spec`: runs, CPU minutes in all and of the costliest run, and the wall
    minutes of its runs from the deck's write to the log's last write."""
    benches = sorted(path for path in spec.glob("*") if path.is_dir())
    if not benches:
        raise ValueError(f"no bench folders under {spec}")
    table = []
    for bench in benches:
        folders = sorted(path for path in bench.glob("*") if path.is_dir())
        if not folders:
            continue
        cpu = []
        walls = []
        unsampled = 0
        for folder in folders:
            deck = folder / "run.sp"
            log = folder / "run.log"
            if not deck.is_file() or not log.is_file():
                raise ValueError(f"{folder} has no deck or log")
            walls.append((log.stat().st_mtime - deck.stat().st_mtime) / 60)
            seconds = runs.get(folder.resolve())
            if seconds is None:
                unsampled += 1
            else:
                cpu.append(seconds / 60)
        table.append((bench.name, len(folders), sum(cpu), max(cpu, default=0.0), unsampled, sum(walls)))
    return table


def report(samples_path, run):
    runs = read_samples(samples_path)
    table = summary(runs, run / "spec")
    print(f"{'bench':<18} {'runs':>4} {'CPU min':>8} {'largest':>8} {'wall min':>9}")
    for name, count, total, largest, unsampled, wall in table:
        note = f"  ({unsampled} runs shorter than a sample)" if unsampled else ""
        print(f"{name:<18} {count:>4} {total:>8.1f} {largest:>8.2f} {wall:>9.1f}{note}")
    outside = sum(seconds for folder, seconds in runs.items() if (run / "spec").resolve() not in folder.parents)
    print(f"{'other ngspice runs':<18} {'':>4} {outside / 60:>8.1f}")
    print(f"{'all ngspice runs':<18} {'':>4} {sum(runs.values()) / 60:>8.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch")
    watching.add_argument("--out", type=pathlib.Path, required=True)
    watching.add_argument("--polls", type=int)
    reporting = commands.add_parser("report")
    reporting.add_argument("--samples", type=pathlib.Path, required=True)
    reporting.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/dac6"))
    arguments = parser.parse_args()
    if arguments.command == "watch":
        return watch(arguments.out, arguments.polls)
    try:
        return report(arguments.samples, arguments.run)
    except (OSError, ValueError) as error:
        print(f"run times: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
