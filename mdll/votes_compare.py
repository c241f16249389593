"""The long vote sequences of the transistor core against the edge-time model at the same codes."""

import argparse
import csv
import sys

from mdll import model
from mdll.model_bench import LONG_VOTE_FINE

FLAGS = ("early", "miss", "passed")


class VotesError(Exception):
    pass


def read_votes(path):
    """Vote sequences by (REF MHz, band) from votes_long.csv, each a list of (early, miss, passed)."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise VotesError(f"no {path}") from None
    if not rows or set(rows[0]) != {"ref_mhz", "band", "decision", *FLAGS}:
        raise VotesError(f"{path} has no ref_mhz, band, decision and flag columns")
    sequences = {}
    try:
        for row in rows:
            case = (float(row["ref_mhz"]), int(row["band"]))
            votes = sequences.setdefault(case, [])
            if int(row["decision"]) != len(votes) + 1:
                raise VotesError(f"decision {row['decision']} of {case} is out of order")
            flags = tuple(int(row[name]) for name in FLAGS)
            if not set(flags) <= {0, 1}:
                raise VotesError(f"flags {flags} of {case} are not 0 or 1")
            votes.append(flags)
    except (TypeError, ValueError) as error:
        raise VotesError(f"{path}: {error}") from None
    return sequences


def model_votes(params, ref_mhz, band, decisions, fine=LONG_VOTE_FINE):
    """The model's flags at each decision after a launch by REF, the first edge held under FORCE."""
    history = model.run_open(params, model.ref_edges_ps(ref_mhz, decisions + 2), band, fine, force_cycles=1)
    return [(edge.early, edge.miss, edge.passed) for edge in history[2:]]


def compare(params, sequences):
    """For each case, the flag counts of both and the decisions on which every flag agrees."""
    found = []
    for (ref_mhz, band), measured in sorted(sequences.items()):
        modelled = model_votes(params, ref_mhz, band, len(measured))
        found.append({
            "ref_mhz": ref_mhz, "band": band, "decisions": len(measured),
            "transistors": [sum(votes[index] for votes in measured) for index in range(len(FLAGS))],
            "model": [sum(votes[index] for votes in modelled) for index in range(len(FLAGS))],
            "agree": sum(a == b for a, b in zip(measured, modelled)),
        })
    return found


def counts(values):
    return " ".join(f"{name} {value}" for name, value in zip(FLAGS, values))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("votes", help="votes_long.csv of a model_votes run")
    parser.add_argument("params", help="model parameters at the same corner")
    args = parser.parse_args(argv)
    try:
        params = model.load_params(args.params)
        found = compare(params, read_votes(args.votes))
    except (VotesError, model.ParameterError, OSError) as error:
        print(f"votes_compare: {error}", file=sys.stderr)
        return 1
    for case in found:
        print(f"REF {case['ref_mhz']:g} MHz band {case['band']}: transistors {counts(case['transistors'])}, "
              f"model {counts(case['model'])}, {case['agree']} of {case['decisions']} decisions alike")
    return 0


if __name__ == "__main__":
    sys.exit(main())
