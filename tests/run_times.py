#!/usr/bin/env python3
"""Wall time of each bench's runs in a signoff run folder, from the deck's write to the log's last
write. Every run is one single-threaded ngspice process, so on a machine with a core for each run
this is also its CPU time."""
import argparse
import pathlib
import sys


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/dac6")
    folder = pathlib.Path(parser.parse_args().run) / "spec"
    benches = sorted(path for path in folder.glob("*") if path.is_dir())
    if not benches:
        print(f"run times: no bench folders under {folder}")
        return 1
    print(f"{'bench':<18} {'runs':>4} {'minutes':>8} {'largest':>8}")
    for bench in benches:
        walls = []
        for run in sorted(path for path in bench.glob("*") if path.is_dir()):
            deck = run / "run.sp"
            log = run / "run.log"
            if not deck.is_file() or not log.is_file():
                print(f"run times: {run} has no deck or log")
                return 1
            walls.append((log.stat().st_mtime - deck.stat().st_mtime) / 60)
        if not walls:
            continue
        print(f"{bench.name:<18} {len(walls):>4} {sum(walls):>8.1f} {max(walls):>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
