# Places the khub_cap units on the 15 x 9 grid inside the dummy ring and prints the map
# that layout/khub_cap.tcl draws, with the moments of every group.
import math
import random
import sys

COLUMNS, ROWS = 15, 9
SEED = 1
STEPS = 200000

# letter: unit count (A, B halves of C1; C, D halves of C2; P, N compensation on n1p, n1n)
COUNTS = {"A": 17, "B": 17, "C": 42, "D": 42, "P": 8, "N": 8}
GROUPS = {"C1": "AB", "C2": "CD", "A": "A", "B": "B", "C": "C", "D": "D", "P+N": "PN"}

# The odd halves of C1 cannot be point-symmetric on their own, so each takes a
# triple of centre neighbours whose sum is zero, and the centre is a dummy.
TRIPLE = [(1, 0), (-1, 1), (0, -1)]

# Compensation orbits: P on (i, j) and (-i, -j), N on their mirror images.
ORBITS = [(6, 4), (2, 3), (5, 1), (3, 2)]


def fixed_places():
    places = {(0, 0): "X"}
    for i, j in TRIPLE:
        places[(i, j)] = "A"
        places[(-i, -j)] = "B"
    for i, j in ORBITS:
        places[(i, j)] = places[(-i, -j)] = "P"
        places[(-i, j)] = places[(i, -j)] = "N"
    return places


def grid_places():
    return [(i, j) for j in range(-(ROWS // 2), ROWS // 2 + 1)
            for i in range(-(COLUMNS // 2), COLUMNS // 2 + 1)]


def build(fixed, half, letters):
    places = dict(fixed)
    for (i, j), letter in zip(half, letters):
        places[(i, j)] = places[(-i, -j)] = letter
    return places


def moments(places, letters):
    points = [place for place, letter in places.items() if letter in letters]
    count = len(points)
    return (count,
            sum(i for i, _ in points) / count, sum(j for _, j in points) / count,
            sum(i * i for i, _ in points) / count, sum(j * j for _, j in points) / count,
            sum(i * j for i, j in points) / count)


def cost(places, reference):
    _, _, _, xx, yy, _ = reference
    total = 0.0
    for name, letters in GROUPS.items():
        _, _, _, sxx, syy, sxy = moments(places, letters)
        weight = 10.0 if name in ("C1", "C2") else 1.0
        total += weight * (((sxx - xx) / xx) ** 2 + ((syy - yy) / yy) ** 2 + sxy ** 2 / (xx * yy))
    neighbours = sum(1 for (i, j), letter in places.items()
                     for other in ((i + 1, j), (i, j + 1)) if places.get(other) == letter)
    return total + 0.05 * neighbours


def search():
    fixed = fixed_places()
    half = [(i, j) for i, j in grid_places()
            if (i, j) not in fixed and (j > 0 or (j == 0 and i > 0))]
    letters = []
    for letter in "ABCD":
        placed = sum(1 for value in fixed.values() if value == letter)
        letters += [letter] * ((COUNTS[letter] - placed) // 2)
    if len(letters) != len(half):
        sys.exit(f"{len(letters)} pairs for {len(half)} places")
    reference = moments({place: "*" for place in grid_places() if place != (0, 0)}, "*")

    # annealing over swaps of whole pairs, which keeps every letter point-symmetric
    rng = random.Random(SEED)
    rng.shuffle(letters)
    current = cost(build(fixed, half, letters), reference)
    best = (current, list(letters))
    temperature = 0.5
    for _ in range(STEPS):
        a, b = rng.randrange(len(half)), rng.randrange(len(half))
        if letters[a] == letters[b]:
            continue
        letters[a], letters[b] = letters[b], letters[a]
        trial = cost(build(fixed, half, letters), reference)
        if trial < current or rng.random() < math.exp((current - trial) / temperature):
            current = trial
            if current < best[0]:
                best = (current, list(letters))
        else:
            letters[a], letters[b] = letters[b], letters[a]
        temperature = max(1e-4, temperature * 0.99995)
    return build(fixed, half, best[1]), reference


def main():
    places, reference = search()
    for j in range(ROWS // 2, -(ROWS // 2) - 1, -1):
        print("    " + " ".join(places[(i, j)] for i in range(-(COLUMNS // 2), COLUMNS // 2 + 1)))
    print()
    print("group  units  mean x  mean y  x^2     y^2     xy")
    for name, letters in list(GROUPS.items()) + [("array", "*")]:
        values = reference if name == "array" else moments(places, letters)
        print(f"{name:6} {values[0]:5d}  " + "  ".join(f"{value:6.2f}" for value in values[1:]))


if __name__ == "__main__":
    main()
