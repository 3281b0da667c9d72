from pathlib import Path

import numpy as np

SEED = 1729
COUNT = 4000


def runs(rng):
    """Runs of equal decisions: short ones that dither, ones of 2K and more that
    reach full rate, and long ones that fill the ring or park it."""
    value = 1
    while True:
        pick = rng.random()
        if pick < 0.55:
            length = int(rng.integers(1, 4))
        elif pick < 0.9:
            length = int(rng.integers(4, 13))
        else:
            length = int(rng.integers(18, 31))
        yield [value] * length
        value ^= 1


def main():
    rng = np.random.default_rng(SEED)
    decisions = [1] * 25 + [0] * 25  # full ring, then parked
    source = runs(rng)
    while len(decisions) < COUNT:
        decisions += next(source)
    lines = [f"// Written by make_decisions.py (seed {SEED}), one CKD edge a line"]
    lines += [str(value) for value in decisions[:COUNT]]
    (Path(__file__).parent / "decisions.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
