import os
import shutil
import subprocess
import sys
from pathlib import Path

FOLDER = Path("build/tests/logic")
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/magic/sky130A.magicrc"]
CELLS = ["cell_inv", "cell_nand2", "cell_nor2", "cell_dff", "therm3"]


def run(name, change):
    folder = FOLDER / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "layout").mkdir(parents=True)
    (folder / "netlist").mkdir()
    for script in ("logic.tcl", "common.tcl"):
        shutil.copy(Path("layout") / script, folder / "layout")
    for cell in CELLS:
        shutil.copy(Path("netlist") / f"{cell}.spice", folder / "netlist")
    change(folder)
    result = subprocess.run(MAGIC + ["layout/logic.tcl"], cwd=folder, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def edit(cell, old, new):
    def change(folder):
        path = folder / "netlist" / f"{cell}.spice"
        text = path.read_text()
        assert old in text, f"{old} is not in {cell}"
        path.write_text(text.replace(old, new, 1))
    return change


def remove(cell):
    return lambda folder: (folder / "netlist" / f"{cell}.spice").unlink()


cases = [
    ("unchanged", lambda folder: None, None),
    # the p row holds 1.02 um; the n row 0.665 um
    ("p_just_inside", edit("cell_inv", "xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 ", "xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.02 "), None),
    ("p_just_past", edit("cell_inv", "xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 ", "xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.03 "), "the row holds 0.42 to"),
    ("n_just_past", edit("cell_nor2", "xna Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65", "xna Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.67"), "the row holds 0.42 to"),
    ("longer_gate", edit("cell_nand2", "xnb Y B x VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35", "xnb Y B x VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.5"), "the row is drawn for 0.35"),
    ("wrong_slot", edit("cell_nand2", "xna x A VSS VSS", "xna Y A VSS VSS"), "joins"),
    ("thick_oxide", edit("cell_inv", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"), "must be a sky130_fd_pr__nfet_01v8_lvt"),
    ("extra_device", edit("cell_nor2", ".ends", "xnc Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35\n.ends"), "is placed 0 times"),
    ("missing_netlist", remove("cell_dff"), "couldn't open \"netlist/cell_dff.spice\""),
    ("garbled_width", edit("cell_dff", "xpq2 Q sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1", "xpq2 Q sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=wide"), "xpq2 has no numeric W and L"),
]

failures = []
for name, change, message in cases:
    status, log = run(name, change)
    if message is None and status != 0:
        failures.append(f"{name}: expected a layout, got exit {status}: {log.strip().splitlines()[-1:]}")
    if message is not None and (status == 0 or message not in log):
        failures.append(f"{name}: expected a stop with '{message}', got exit {status}")

for failure in failures:
    print(f"logic layout test: {failure}")
print(f"logic layout test: {len(cases) - len(failures)} of {len(cases)} cases as expected")
sys.exit(1 if failures else 0)
