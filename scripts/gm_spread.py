#!/usr/bin/env python3
"""Mean, sigma and sigma/mean of khub_gm's Gm over the mismatch samples of a run."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROW = "gm_samples"
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


def read_samples(path, row=ROW):
    """Gm of every sample of one row in a values.csv, by sample number."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    if not records or "row" not in records[0] or "value" not in records[0]:
        raise ValueError(f"{path}: no row and value columns")

    samples = {}
    for number, record in enumerate(records, start=2):
        if record["row"] != row:
            continue
        match = SAMPLE.match(record.get("where") or "")
        if not match:
            continue
        index = int(match.group(2))
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: line {number}: '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number}: value {value} is not finite")
        if index in samples:
            raise ValueError(f"{path}: line {number}: sample {index} appears twice")
        samples[index] = value
    return samples


def spread(values):
    """Mean, sample standard deviation and their ratio."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples, at least 2 needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, sigma / mean


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff sim run")
    parser.add_argument("--samples", type=int, default=300, help="samples the run must hold")
    arguments = parser.parse_args()

    try:
        samples = read_samples(arguments.values)
        if sorted(samples) != list(range(1, arguments.samples + 1)):
            missing = sorted(set(range(1, arguments.samples + 1)) - set(samples))
            raise ValueError(f"{arguments.values}: {len(samples)} samples of {ROW}, "
                             f"{arguments.samples} expected (missing {missing[:5]})")
        mean, sigma, ratio = spread(list(samples.values()))
    except ValueError as error:
        print(f"gm_spread: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"samples = {len(samples)}")
    print(f"gm_mean_ns = {mean:.6g}")
    print(f"gm_sigma_ns = {sigma:.6g}")
    print(f"gm_sigma_over_mean_pct = {100 * ratio:.6g}")


if __name__ == "__main__":
    main()
