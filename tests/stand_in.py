import os
import re
import subprocess


def run_deck(folder, text, prefix):
    """Runs a deck in its own folder with one ngspice thread and returns the figures printed under
    names that begin with `prefix`, the log and the exit status."""
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice ignores OMP_NUM_THREADS for its device loop
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "run.out").write_text(log)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"^({prefix}\w+)\s*=\s*(\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log, result.returncode
