#!/usr/bin/env python3
"""tests/run_times.py: the sampled CPU time of one ngspice run against the kernel's account of the
same process, the per-bench sums on folders written here, and files that must be refused."""
import os
import pathlib
import sys
import tempfile
import time

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import run_times  # noqa: E402

DECK = """cpu time test: an rc ladder stepped finely
v1 n0 0 pulse(0 1 0 1n 1n 5n 10n)
{ladder}
.tran 0.01n 4u
.control
run
.endc
.end
"""


def sampled_and_kernel(folder):
    """The run's CPU time as sampled from /proc, and as wait4 reports it for the same process."""
    ladder = "\n".join(f"r{k} n{k} n{k + 1} 1k\nc{k} n{k + 1} 0 1p" for k in range(40))
    (folder / "ladder.sp").write_text(DECK.format(ladder=ladder))
    pid = os.fork()
    if pid == 0:
        os.chdir(folder)
        devnull = os.open(os.devnull, os.O_WRONLY)
        os.dup2(devnull, 1)
        os.dup2(devnull, 2)
        os.execvp("ngspice", ["ngspice", "-b", "ladder.sp"])
    last = None
    while True:
        done, status, usage = os.wait4(pid, os.WNOHANG)
        if done:
            break
        for found, where, seconds in run_times.ngspice_processes():
            if found == pid:
                assert pathlib.Path(where).resolve() == folder.resolve(), where
                last = seconds
        time.sleep(0.05)
    assert status == 0, status
    assert last is not None, "the run was never sampled"
    return last, usage.ru_utime + usage.ru_stime


def write_bench(spec, bench, runs):
    for name in runs:
        folder = spec / bench / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("deck\n")
        (folder / "run.log").write_text("log\n")


def write_samples(path, rows):
    path.write_text("\n".join(["pid,folder,cpu_seconds"] + rows) + "\n")


def must_fail(path, what):
    try:
        run_times.read_samples(path)
    except (OSError, ValueError):
        return
    raise AssertionError(f"{what} was accepted")


def main():
    failures = 0
    with tempfile.TemporaryDirectory() as scratch:
        scratch = pathlib.Path(scratch)

        # one run sampled from /proc against the kernel's account of it
        run = scratch / "ladder"
        run.mkdir()
        sampled, kernel = sampled_and_kernel(run)
        if kernel < 1 or abs(sampled - kernel) > 0.1 * kernel + 0.1:
            print(f"FAIL sampled CPU {sampled:.2f} s against {kernel:.2f} s from wait4")
            failures += 1
        else:
            print(f"ok   sampled CPU {sampled:.2f} s against {kernel:.2f} s from wait4")

        # sums and the costliest run, with the larger run first and last
        spec = scratch / "run" / "spec"
        write_bench(spec, "linearity", ["ss", "tt"])
        write_bench(spec, "held", ["tt"])
        for order in ((300.0, 120.0), (120.0, 300.0)):
            samples = scratch / "order.csv"
            write_samples(samples, [f"1,{spec / 'linearity' / 'ss'},{order[0]}",
                                    f"2,{spec / 'linearity' / 'tt'},{order[1]}",
                                    f"3,{spec / 'held' / 'tt'},30"])
            table = {row[0]: row for row in run_times.summary(run_times.read_samples(samples), spec)}
            linearity = table["linearity"]
            if linearity[1:5] != (2, 7.0, 5.0, 0) or table["held"][2] != 0.5:
                print(f"FAIL sums with {order}: {table}")
                failures += 1
            else:
                print(f"ok   sums with {order}")

        # a run that no sample saw is counted as such, not as zero minutes
        write_samples(samples, [f"1,{spec / 'linearity' / 'ss'},60"])
        table = {row[0]: row for row in run_times.summary(run_times.read_samples(samples), spec)}
        if table["linearity"][4] != 1 or table["held"][4] != 1:
            print(f"FAIL unsampled runs: {table}")
            failures += 1
        else:
            print("ok   unsampled runs are counted")

        # files that must be refused
        cases = {"missing file": None, "empty file": "", "wrong header": "pid,where,seconds\n1,x,2\n",
                 "cpu not a number": "pid,folder,cpu_seconds\n1,/x,fast\n",
                 "negative cpu": "pid,folder,cpu_seconds\n1,/x,-1\n",
                 "short row": "pid,folder,cpu_seconds\n1,/x\n",
                 "no folder": "pid,folder,cpu_seconds\n1,,2\n"}
        for what, text in cases.items():
            path = scratch / "garbled.csv"
            path.unlink(missing_ok=True)
            if text is not None:
                path.write_text(text)
            try:
                must_fail(path, what)
                print(f"ok   {what} is refused")
            except AssertionError as error:
                print(f"FAIL {error}")
                failures += 1

        # a run folder without its log
        (spec / "held" / "tt" / "run.log").unlink()
        try:
            run_times.summary({}, spec)
            print("FAIL a run without its log was accepted")
            failures += 1
        except ValueError:
            print("ok   a run without its log is refused")

    print("run_times tests:", "FAIL" if failures else "PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
