import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import guard_ring
import rings

folder = Path("build/tests/rings")
rings.main(folder)

expected = {
    "closed.gds": None,
    "broken.gds": "no closed loop",
    "no_ring.gds": "no p+ tap",
    "outside.gds": "no closed p+ loop holds every device",
    "uncontacted.gds": "no contacts",
    "missing.gds": "cannot read",
    "placed.gds": None,
    "placed_device.gds": "lies inside or on the ring",
    "placed_well.gds": "lies inside or on the ring",
    "placed_crossing_well.gds": "no closed loop",
    "placed_twice.gds": "holds 2 instances of reference",
    "placed_broken.gds": "no closed loop",
}
failures = []
for name, problem in expected.items():
    found = guard_ring.check(str(folder / name), "reference")
    if problem is None and found is not None:
        failures.append(f"{name}: expected a pass, got {found}")
    if problem is not None and (found is None or problem not in found):
        failures.append(f"{name}: expected '{problem}', got {found}")

for failure in failures:
    print(f"guard ring test: {failure}")
print(f"guard ring test: {len(expected) - len(failures)} of {len(expected)} cases as expected")
sys.exit(1 if failures else 0)
