import os
import sys

from model.energy import SIZES, cell_energy
from model.stepwise import ModelError

# The bench holds the levels with ideal sources, which the model sees as tanks of unbounded size.
IDEAL_RATIO = 1e6


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("energy_model: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 1
    try:
        parts, _ = cell_energy(SIZES, corner, IDEAL_RATIO)
    except ModelError as error:
        print(f"energy_model: {error}", file=sys.stderr)
        return 1
    print(f"model_pj = {parts['total'] * 1e12:.4f}")
    print(f"model_driver_pj = {(parts['gates'] + parts['drivers']) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
