"""Corner, errors and CPU accounting shared by the command benches."""

import os
import pathlib
import resource
import subprocess

from mdll import model, model_cases


class BenchError(Exception):
    pass


class Corner:
    """The corner that signoff sets for a command bench, read from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.wscale = float(environ["SIGNOFF_WSCALE"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def case_carry(corner, cases=None):
    """reload_carry of the model bench's fit at a corner and wire scale, from its model case file."""
    try:
        return model_cases.recorded_carry(corner.name, corner.wscale, cases or model_cases.CASES)
    except model.ParameterError as error:
        raise BenchError(str(error)) from None


def case_swing(key, cases=None):
    """A swing (mV, ring_swing_mv or replica_swing_mv) at tt with the estimated wires, from the model case file."""
    try:
        return model_cases.recorded_swing(key, cases or model_cases.CASES)
    except model.ParameterError as error:
        raise BenchError(str(error)) from None


def children_cpu():
    """CPU seconds used so far by the simulators this process started."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# KLU takes a tenth to a third less CPU than Sparse on the ring runs, with the same waveforms, and
# about a tenth less on the core runs. An operating point that fails with KLU is tried with Sparse.
SOLVERS = ("klu", "sparse")
OP_FAILED = ("operating point could not be simulated", "Transient op failed")


def run_ngspice(deck, folder, log, include):
    """Run ngspice on DECK from FOLDER into LOG, with the solver's option added to the deck's INCLUDE.

    Returns the exit code and the log's text.
    """
    include = pathlib.Path(include)
    text = include.read_text()
    text += "" if text.endswith("\n") else "\n"
    for attempt, solver in enumerate(SOLVERS):
        include.write_text(text + f".option {solver}\n")
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        found = pathlib.Path(log).read_text(errors="replace")
        if attempt + 1 < len(SOLVERS) and any(mark in found for mark in OP_FAILED):
            continue
        return done.returncode, found
