"""Cold lock with the logic at every REF that puts a band's balance near the top of its fine range."""
import argparse
import pathlib
import sys

import numpy as np

from mdll import model, model_runs

# Band search lands at fine 21, so a balance just below the rail is where a long carry hangs
CODES = tuple(np.arange(118, 127.01, 0.25))
LOW_MHZ, HIGH_MHZ = 300.0, 400.0


def rail_points(params, codes=CODES, low=LOW_MHZ, high=HIGH_MHZ):
    """(band, code, REF in MHz) for every band and code whose REF lies in [low, high]."""
    points = []
    for band in range(model.BANDS):
        for code in codes:
            mhz = model.ref_mhz_for_code(params, band, code)
            if low <= mhz <= high:
                points.append((band, float(code), mhz))
    return points


def check(params_path, folder):
    params = model.load_params(params_path)
    points = rail_points(params)
    if not points:
        raise model.ParameterError(f"{params_path}: no band balance near the rail lies between {LOW_MHZ:g} and {HIGH_MHZ:g} MHz")
    jobs = [{"kind": "cold", "ref_mhz": mhz, "limit": int(model_runs.COLD_LIMIT_US * mhz)} for _, _, mhz in points]
    results = model_runs.simulate(params_path, folder, jobs, name="rail")
    hung = [point for point, result in zip(points, results) if result["cycles"] is None]
    locked = [result["cycles"] / job["ref_mhz"] for job, result in zip(jobs, results) if result["cycles"] is not None]
    return points, hung, max(locked, default=float("nan"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="params.json of model bench runs")
    parser.add_argument("--out", default="build/rail_check")
    arguments = parser.parse_args(argv)
    status = 0
    for index, path in enumerate(arguments.params):
        name = pathlib.Path(path).parent.name
        try:
            points, hung, worst_us = check(path, pathlib.Path(arguments.out) / f"{index}_{name}")
        except (model.ParameterError, model_runs.RunError, OSError) as error:
            print(f"rail check {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name}: rail_points = {len(points)} rail_hung = {len(hung)} rail_lock_worst_us = {worst_us:.3f}")
        for band, code, mhz in hung:
            print(f"  no lock within {model_runs.COLD_LIMIT_US:g} us: band {band}, balance {code:g}, REF {mhz:.4f} MHz")
        status |= bool(hung)
    return status


if __name__ == "__main__":
    sys.exit(main())
