import numpy as np


def worst_inl(row_order, gradient):
    currents = np.array([1 + gradient * (row_order[k // 8] / 7 - 0.5) for k in range(63)])
    levels = np.concatenate([[0.0], np.cumsum(currents)])
    lsb = levels[-1] / 63
    return np.max(np.abs(levels - lsb * np.arange(64))) / lsb


orders = {"sequential": list(range(8)), "centre-out": [3, 4, 2, 5, 1, 6, 0, 7]}
for name, order in orders.items():
    print(f"{name}: {worst_inl(order, 1e-3) / 1e-3:.2f} g LSB, {worst_inl(order, 0.06):.3f} LSB at 6 %")
