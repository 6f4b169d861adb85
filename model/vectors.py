"""Vectors of the sign-sign LMS logic."""

import argparse
import sys

import numpy as np

from model import ModelError
from model.lms import LmsSettings, write_vectors

BITS = 20_480
SEED = 1


def record(settings, bits, seed):
    """Decisions and error signs of a seeded adaptation run of the equalizer model at tt."""
    try:
        from model import adaptive
    except ModuleNotFoundError as error:
        if error.name != "model.adaptive":
            raise
        raise ModelError("model.adaptive is missing, so there is no adaptation run to take the vectors from") from None
    decisions, errors = (np.asarray(values) for values in adaptive.record(settings, bits, seed))

    # Check the run's bits before they become vectors
    for name, values in (("decisions", decisions), ("errors", errors)):
        if values.shape != (bits,):
            raise ModelError(f"the adaptation run gave {values.shape} {name}, not {bits}")
        if not np.isin(values, (0, 1)).all():
            raise ModelError(f"the adaptation run gave {name} that are not 0 or 1")
    return decisions.astype(int), errors.astype(int)


def write(path, bits=BITS, seed=SEED, settings=None):
    """Write the vectors of a seeded run to path; the expected codes after each update are returned."""
    settings = settings or LmsSettings()
    if bits < 1:
        raise ModelError(f"a run of {bits} bits holds no update")
    decisions, errors = record(settings, bits, seed)
    return write_vectors(path, settings, decisions, errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LMS logic's testbench vectors from a seeded adaptation run.")
    parser.add_argument("out", help="vectors file to write")
    parser.add_argument("--bits", type=int, default=BITS, help=f"bits of the run (default {BITS})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the run's noise (default {SEED})")
    args = parser.parse_args(argv)

    print(f"vectors: recording {args.bits} bits with seed {args.seed}", file=sys.stderr, flush=True)
    try:
        codes = write(args.out, args.bits, args.seed)
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vectors: wrote {args.bits} bits and {len(codes)} updates to {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
