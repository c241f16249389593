"""Model parameter files of the logic bench, each with the hashes of the netlists it was fitted to."""

import argparse
import hashlib
import json
import math
import pathlib
import sys
import tomllib

from mdll import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "analog"
CASES = ROOT / "tests" / "cases"
WIRE_SUFFIXES = {1.0: "", 2.0: "_w2"}
LIMITS = ROOT / "signoff" / "mdll.limits.toml"
GENERATOR = ("make model-cases: MODEL_CARRY=fit signoff sim signoff/mdll.toml model --corner {corner} "
             "--at temp={temp:g} --at wscale={wscale:.1f}, then python3 -m mdll.model_cases")


def corner_temp(corner, limits=LIMITS):
    """Temperature of a sign-off corner, which make model-cases names in its run."""
    corners = {one["name"]: one for one in tomllib.loads(pathlib.Path(limits).read_text()).get("corner", [])}
    if corner not in corners or not isinstance(corners[corner].get("temp"), (int, float)):
        raise model.ParameterError(f"{limits}: no temperature for corner {corner}")
    return corners[corner]["temp"]


def netlist_hashes(folder=NETLISTS):
    """sha256 of every SPICE netlist in a folder, by file name."""
    folder = pathlib.Path(folder)
    paths = sorted(folder.glob("*.sp"))
    if not paths:
        raise model.ParameterError(f"{folder}: no netlists (*.sp) to hash")
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in paths}


def make_case(params_path, target_path, folder=NETLISTS):
    """Copy a model bench params.json to a case file, adding its generator and the netlist hashes."""
    params = model.load_params(params_path)
    record = json.loads(pathlib.Path(params_path).read_text())
    record["generator"] = GENERATOR.format(corner=params["corner"], temp=corner_temp(params["corner"]),
                                           wscale=params["wscale"])
    record["netlists"] = netlist_hashes(folder)

    # Checked before writing, so a rejected record never replaces a good case file
    text = json.dumps(record, indent=1) + "\n"
    model.check_params(json.loads(text))
    pathlib.Path(target_path).write_text(text)
    return record


def stale_netlists(case_path, folder=NETLISTS):
    """Netlists whose hash differs from the one recorded in a case file, each with the way it differs."""
    model.load_params(case_path)
    recorded = json.loads(pathlib.Path(case_path).read_text()).get("netlists")
    if not isinstance(recorded, dict) or not recorded:
        raise model.ParameterError(f"{case_path}: no netlist hashes recorded")
    current = netlist_hashes(folder)

    found = []
    for name in sorted(set(recorded) | set(current)):
        if name not in current:
            found.append((name, "recorded but no longer in the tree"))
        elif name not in recorded:
            found.append((name, "not recorded"))
        elif recorded[name] != current[name]:
            found.append((name, "changed since the fit"))
    return found


def case_path(corner, wscale, folder=CASES):
    if wscale not in WIRE_SUFFIXES:
        raise model.ParameterError(f"no model case file is made at wire scale {wscale:g}")
    return pathlib.Path(folder) / f"model_{corner}{WIRE_SUFFIXES[wscale]}.json"


def fresh_case(corner, wscale, what, folder=CASES, netlists=NETLISTS):
    """Path of the case file at a corner and wire scale. A missing or unreadable file, or one fitted
    to netlists that have changed since, raises, naming what was to be read from it."""
    path = case_path(corner, wscale, folder)
    try:
        stale = stale_netlists(path, netlists)
    except (OSError, model.ParameterError) as error:
        raise model.ParameterError(f"no {what} for {corner} at wire scale {wscale:g}: {error}") from None
    if stale:
        names = ", ".join(f"{name} ({how})" for name, how in stale)
        raise model.ParameterError(f"{path} is stale, make model-cases again: {names}")
    return path


def recorded_carry(corner, wscale, folder=CASES, netlists=NETLISTS):
    """reload_carry of the model bench's fit at a corner and wire scale, from its case file."""
    path = fresh_case(corner, wscale, "reload carry", folder, netlists)
    return model.load_params(path)["reload_carry"]


def recorded_swing(key, folder=CASES, netlists=NETLISTS):
    """A swing (ring_swing_mv or replica_swing_mv) that the model bench measured at tt with the estimated
    wires, from its case file."""
    path = fresh_case("tt", 1.0, key, folder, netlists)
    model.load_params(path)
    value = json.loads(path.read_text()).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise model.ParameterError(f"{path} records no {key} ({value!r}), make model-cases again")
    return float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="?", help="params.json of a model bench run")
    parser.add_argument("target", nargs="?", help="case file to write")
    parser.add_argument("--check", metavar="FILE", nargs="+",
                        help="exit 1 when a case file's netlist hashes differ from analog/*.sp")
    arguments = parser.parse_args(argv)
    if arguments.check and (arguments.params or arguments.target):
        parser.error("--check takes case files alone")
    if not arguments.check and not arguments.target:
        parser.error("give a params.json and the case file to write, or --check FILE")

    if not arguments.check:
        try:
            make_case(arguments.params, arguments.target)
        except (OSError, model.ParameterError) as error:
            print(f"model cases: {error}", file=sys.stderr)
            return 1
        print(f"{arguments.target}: written from {arguments.params}")
        return 0

    status = 0
    for path in arguments.check:
        try:
            stale = stale_netlists(path)
        except (OSError, model.ParameterError) as error:
            print(f"model cases: {error}", file=sys.stderr)
            status = 1
            continue
        for name, how in stale:
            print(f"{path}: analog/{name} {how}")
        if stale:
            status = 1
        else:
            print(f"{path}: netlists match")
    return status


if __name__ == "__main__":
    sys.exit(main())
