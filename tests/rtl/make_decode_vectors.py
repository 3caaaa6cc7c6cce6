"""Decode and frequency error vectors and the sample table for the logic bench, from model/decode.py.

Run from anywhere; the outputs go to tests/cases/ unless named.
"""

import argparse
import itertools
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from model.decode import decode_fields, frequency_error  # noqa: E402

MODULUS = 768
SEED = 20261220
RANDOM_VECTORS = 2000
VECTOR_HEADER = ("# ring pre_early pre_late cnt_early cnt_late rho_previous"
                 " rho johnson counter phase\n")
ERROR_HEADER = "# phase phase_previous n error\n"
SAMPLE_HEADER = "# phase ring prescaler counter\n"


def reference(*inputs):
    """(rho, j, k, P) from the model for ring, pre_early, pre_late, cnt_early, cnt_late, rho_previous"""
    values = decode_fields(*inputs)
    limits = (6, 4, 32, MODULUS)
    if any(int(value) != value or not 0 <= value < limit for value, limit in zip(values, limits)):
        raise ValueError(f"model decode gave {values} for {inputs}")
    return tuple(int(value) for value in values)


def vectors():
    """every ring, prescaler and previous-rho case with two counter pairs, then random ones"""
    rng = random.Random(SEED)
    rows = []
    for ring, pre_early, pre_late, rho_previous in itertools.product(range(8), range(4), range(4),
                                                                     range(6)):
        for _ in range(2):
            inputs = (ring, pre_early, pre_late, rng.randrange(32), rng.randrange(32), rho_previous)
            rows.append(inputs + reference(*inputs))
    for _ in range(RANDOM_VECTORS):
        inputs = (rng.randrange(8), rng.randrange(4), rng.randrange(4), rng.randrange(32),
                  rng.randrange(32), rng.randrange(6))
        rows.append(inputs + reference(*inputs))
    return rows


def errors():
    """increments at and around the wrap of the signed increment, then random ones"""
    rng = random.Random(SEED + 1)
    rows = []
    for n in (1, 8, 12, 16, 31):
        for increment in (0, 1, 6 * n, 383, 384, 385, 767, -1, -383, -384):
            previous = rng.randrange(MODULUS)
            rows.append(((previous + increment) % MODULUS, previous, n))
    for _ in range(RANDOM_VECTORS):
        rows.append((rng.randrange(MODULUS), rng.randrange(MODULUS), rng.randrange(1, 32)))
    table = []
    for phase, previous, n in rows:
        error = frequency_error(phase, previous, n)
        if int(error) != error:
            raise ValueError(f"model frequency error {error!r} is not an integer")
        table.append((phase, previous, n, int(error)))
    return table


def samples():
    """for every count, sampled bits with early and late equal that decode to it"""
    table = {}
    for ring, prescaler, counter in itertools.product(range(8), range(4), range(32)):
        first = reference(ring, prescaler, prescaler, counter, counter, 0)
        # a ring code that decodes alike from two previous phases is a valid one
        if reference(ring, prescaler, prescaler, counter, counter, 3) != first:
            continue
        table.setdefault(first[3], (ring, prescaler, counter))
    missing = sorted(set(range(MODULUS)) - set(table))
    if missing:
        raise ValueError(f"no sampled bits decode to {len(missing)} counts, first {missing[0]}")
    return [(phase,) + table[phase] for phase in range(MODULUS)]


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as file:
        file.write(header)
        for row in rows:
            file.write(" ".join(str(value) for value in row) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vectors", type=Path, default=ROOT / "tests" / "cases" / "decode_vectors.txt")
    parser.add_argument("--errors", type=Path, default=ROOT / "tests" / "cases" / "error_vectors.txt")
    parser.add_argument("--samples", type=Path, default=ROOT / "tests" / "cases" / "decode_samples.txt")
    arguments = parser.parse_args()
    write(arguments.vectors, VECTOR_HEADER, vectors())
    write(arguments.errors, ERROR_HEADER, errors())
    write(arguments.samples, SAMPLE_HEADER, samples())


if __name__ == "__main__":
    main()
