"""Plots for the datasheet, made from the loop bench's per-cycle record.

    python3 -m mdll.plots build/signoff/mdll.sim.loop/spec/loop/tt/cycles.csv doc/plots/lock_transient.png
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(record, picture):
    table = np.genfromtxt(record, delimiter=",", names=True)
    if table.size < 2:
        raise SystemExit(f"{record} holds no cycles")
    cycle = np.arange(table.size)
    figure, (error_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    error_axis.plot(cycle, table["reload_error_s"] * 1e12, "o-", markersize=3)
    error_axis.axhline(0, color="gray", linewidth=0.5)
    error_axis.set_ylabel("reload error (ps)")
    error_axis.set_title(f"Closed loop on transistors, {pathlib.Path(record).parent.name} (loop bench)")
    code_axis.step(cycle, table["fine_code"], where="post", label="FINE")
    locked = table["lock_v"] > 0.35
    if locked.any():
        code_axis.axvspan(cycle[locked][0], cycle[-1], color="green", alpha=0.15, label="LOCK")
    code_axis.set_ylabel("fine code")
    code_axis.set_xlabel("REF cycle after FORCE release")
    code_axis.legend(loc="best", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    lock_transient(sys.argv[1], sys.argv[2])
