import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from order_gradient import end_point_inl, levels


def worst_inl(row_order, gradient):
    currents = [1 + gradient * (row_order[k // 8] / 7 - 0.5) for k in range(63)]
    return end_point_inl(levels(currents))


orders = {"sequential": list(range(8)), "centre-out": [3, 4, 2, 5, 1, 6, 0, 7]}
for name, order in orders.items():
    print(f"{name}: {worst_inl(order, 1e-3) / 1e-3:.2f} g LSB, {worst_inl(order, 0.06):.3f} LSB at 6 %")
