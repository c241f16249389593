"""Corner, errors and CPU accounting shared by the command benches."""

import os
import pathlib
import resource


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


def children_cpu():
    """CPU seconds used so far by the simulators this process started."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime
