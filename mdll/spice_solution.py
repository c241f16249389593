"""Node voltages of an ngspice run's initial solution, which start the later runs of a bench."""

import numpy as np

from mdll import measure


def initial_solution(log_text):
    """Node voltages of the initial transient solution that ngspice prints, without branch currents
    and the models' internal nodes (named with #)."""
    lines = log_text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if not heads:
        raise measure.MeasureError("the log holds no initial transient solution")
    nodes = {}
    for line in lines[heads[0] + 1:]:
        fields = line.split()
        if "#branch" in line or line.startswith("Note") or line.startswith("No. of"):
            break
        if len(fields) == 2 and fields[0] not in ("Node", "----") and "#" not in fields[0]:
            try:
                nodes[fields[0]] = float(fields[1])
            except ValueError:
                raise measure.MeasureError(f"unreadable node line: {line.strip()}") from None
            if not np.isfinite(nodes[fields[0]]):
                raise measure.MeasureError(f"unreadable node line: {line.strip()}")
    return nodes


def bias_nodes(solution):
    """The bias_dac nodes and TAIL of an operating point."""
    nodes = {name: value for name, value in solution.items() if name.startswith("xbias.") or name == "tail"}
    if "xbias.pbias" not in nodes or "tail" not in nodes:
        raise measure.MeasureError("the initial transient solution lacks PBIAS or TAIL of the bias_dac")
    return nodes


def bias_start(log_text):
    """Voltages of the bias_dac nodes and TAIL in the initial transient solution."""
    return bias_nodes(initial_solution(log_text))
