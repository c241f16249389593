"""Lock transient plot from a loop bench folder: python3 -m mdll.plots FOLDER/cycles.csv OUT.png
Tuning curves from model bench folders: python3 -m mdll.plots --tuning OUT.png FOLDER/params.json ...

A folder with settle.csv beside cycles.csv holds the two runs (the model settling with the logic,
and the transistor run started in lock); one without it holds a whole transistor run (make loop-whole)."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from mdll import model, model_cases  # noqa: E402

COLUMNS = ("cycle", "reload_error_s", "lock_v", "fine_code", "ref_step_s", "model_error_s")
LOCKED_COLUMNS = ("cycle", "reload_error_s", "ref_step_s", "model_error_s")
SETTLE_COLUMNS = ("cycle", "lock", "fine_code", "reload_error_ps")


def read_cycles(record, columns=COLUMNS):
    try:
        table = np.genfromtxt(record, delimiter=",", names=True)
    except OSError as error:
        raise SystemExit(f"{record}: {error}") from None
    missing = [name for name in columns if table.dtype.names is None or name not in table.dtype.names]
    if missing:
        raise SystemExit(f"{record} has no column {', '.join(missing)}")
    if table.size < 2:
        raise SystemExit(f"{record} holds no cycles")
    return table


def run_name(folder):
    """Corner of a signoff run folder such as tt or tt_wscale_2.0."""
    corner, _, scale = folder.partition("_wscale_")
    return corner if not scale or float(scale) == 1 else f"{corner}, wires x{float(scale):g}"


def error_panel(axis, table):
    """Reload error of the transistors and of the model by cycle; returns where the step falls, or None."""
    cycle = table["cycle"]
    axis.plot(cycle, table["reload_error_s"] * 1e12, "o-", markersize=3, label="transistors")
    model = np.isfinite(table["model_error_s"])
    if model.any():
        axis.plot(cycle[model], table["model_error_s"][model] * 1e12, "s", markersize=4, fillstyle="none",
                  label="model")
    axis.axhline(0, color="gray", linewidth=0.5)
    axis.set_ylabel("reload error (ps)")
    stepped = table["ref_step_s"] > 0
    if not stepped.any():
        return None
    axis.axvline(cycle[stepped][0] - 0.5, color="gray", linestyle="--", linewidth=0.8)
    return cycle[stepped][0] - 0.5


def code_panel(axis, cycle, code, locked):
    """Fine code by cycle, with LOCK shaded from its first cycle."""
    axis.step(cycle, code, where="post", label="FINE")
    if locked.any():
        axis.axvspan(cycle[locked][0], cycle[-1], color="green", alpha=0.15, label="LOCK")
    axis.set_ylabel("fine code")
    axis.legend(loc="best", fontsize=8)


def lock_transient(record, picture, corner=None):
    table = read_cycles(record)
    corner = corner or run_name(pathlib.Path(record).parent.name)
    cycle = table["cycle"]
    figure, (error_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)

    stepped = error_panel(error_axis, table)
    if stepped is not None:
        code_axis.axvline(stepped, color="gray", linestyle="--", linewidth=0.8)
    error_axis.set_title(f"Closed loop on transistors at {corner}, 20 ps REF step (loop bench)", fontsize=9)
    error_axis.legend(loc="best", fontsize=8)

    code_panel(code_axis, cycle, table["fine_code"], table["lock_v"] > 0.35)
    code_axis.set_xlabel("REF cycle after FORCE release")
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def two_runs(record, picture, corner=None):
    record = pathlib.Path(record)
    locked = read_cycles(record, LOCKED_COLUMNS)
    settle = read_cycles(record.with_name("settle.csv"), SETTLE_COLUMNS)
    corner = corner or run_name(record.parent.name)
    figure, (code_axis, error_axis) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100)

    code_panel(code_axis, settle["cycle"], settle["fine_code"], settle["lock"] > 0.5)
    code_axis.set_xlabel("REF cycle after reset (model with the logic)")
    code_axis.set_title(f"Loop at {corner}: settling run on the model, locked run on transistors", fontsize=9)

    error_panel(error_axis, locked)
    error_axis.set_xlabel("REF cycle from the launch (transistors, codes held), 20 ps REF step")
    error_axis.legend(loc="best", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def run_temperature(record):
    """Temperature that the run folder of a params.json names (ff_temp_105.0_wscale_1.0), or None."""
    found = re.search(r"_temp_(-?\d+(?:\.\d*)?)", pathlib.Path(record).parent.name)
    return float(found.group(1)) if found else None


def tuning_curves(picture, records):
    """Every band's span from fine 0 to fine 127, a panel for each corner, nominal and doubled wires side by
    side. A run at another temperature than its corner's, such as ff at 105 °C, gets a panel of its own."""
    runs = {}
    for record in records:
        try:
            params = model.load_params(record)
            own = model_cases.corner_temp(params["corner"])
        except (OSError, model.ParameterError) as error:
            raise SystemExit(f"{record}: {error}") from None
        temp = run_temperature(record)
        runs[params["corner"], None if temp is None or temp == own else temp, float(params["wscale"])] = params
    panels = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in
              sorted({key[1] for key in runs if key[0] == corner}, key=lambda value: (value is not None, value or 0))]
    if not panels:
        raise SystemExit("no model bench record of tt, ss or ff")
    figure, axes = plt.subplots(1, len(panels), sharey=True, figsize=(3 * len(panels), 3.4), dpi=100, squeeze=False)
    for axis, (corner, temp) in zip(axes[0], panels):
        for offset, scale, colour in ((-0.18, 1.0, "C0"), (0.18, 2.0, "C1")):
            params = runs.get((corner, temp, scale))
            if params is None:
                continue
            bands = np.arange(len(params["ring_ghz_fine0"])) + offset
            axis.vlines(bands, params["ring_ghz_fine127"], params["ring_ghz_fine0"], colors=colour, linewidth=1.6,
                        label="wires as estimated" if scale == 1 else "wires doubled")
        axis.axhspan(2.4, 3.2, color="gray", alpha=0.15)
        axis.set_title(corner if temp is None else f"{corner}, {temp:g} °C", fontsize=9)
        axis.set_xlabel("band (fine 0 to 127)")
    axes[0][0].set_ylabel("ring frequency (GHz)")
    axes[0][0].legend(loc="upper right", fontsize=7)
    figure.suptitle("Ring tuning, model bench on transistors (2.4 to 3.2 GHz shaded)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    return panels


if __name__ == "__main__":
    if len(sys.argv) >= 4 and sys.argv[1] == "--tuning":
        tuning_curves(sys.argv[2], sys.argv[3:])
        sys.exit(0)
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    if pathlib.Path(sys.argv[1]).with_name("settle.csv").exists():
        two_runs(*sys.argv[1:])
    else:
        lock_transient(*sys.argv[1:])
