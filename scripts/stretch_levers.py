import argparse
import copy
import math

import numpy as np

from hibmon import blocks, model

SEEDS = tuple(range(1, 17))
CLOCKS = 2 ** 17
WIRING_F = 70e-15  # Cvg that is not the pair: the OTA's and sc_int1's wiring on vg and the switch junctions


def scaled(corner, capacitors=1.0, pair=1.0, chopped=False):
    """A copy of a corner with Cs1 and Ci1 scaled, the pair's area scaled, or the first OTA chopped.

    The OTA's closed-loop bandwidth in each phase follows its feedback factor, Ci1 / (Ci1 + Cvg) in p1 and
    Ci1 / (Ci1 + Cs1 + Cvg) in p2. The pair's flicker power goes as one over its area and its share of Cvg
    with its area. A chopper takes the flicker out, and without one the bench's flicker is kept.
    """
    changed = copy.copy(corner)
    cvg = WIRING_F + (corner.cvg1 - WIRING_F) * pair
    changed.cvg1 = cvg
    noise = dict(corner.noise)
    cs, ci = model.CS1 * capacitors, model.CI1 * capacitors
    noise["closed_bw_p1"] *= (ci / (ci + cvg)) / (model.CI1 / (model.CI1 + corner.cvg1))
    noise["closed_bw_p2"] *= (ci / (ci + cs + cvg)) / (model.CI1 / (model.CI1 + model.CS1 + corner.cvg1))
    white = noise["white"]
    flicker = np.maximum(noise["density"] ** 2 - white ** 2, 0.0)
    flicker = 0.0 * flicker if chopped else flicker / pair
    noise["density"] = np.sqrt(flicker + white ** 2)
    noise["chopped"] = chopped
    changed.noise = noise
    return changed, cs, ci


def price(corner, capacitors=1.0, pair=1.0, chopped=False):
    changed, cs, ci = scaled(corner, capacitors, pair, chopped)
    saved = model.CS1, model.CI1
    model.CS1, model.CI1 = cs, ci
    try:
        return model.seeded_sndr(changed, CLOCKS, SEEDS)
    finally:
        model.CS1, model.CI1 = saved


CASES = (
    ("as built", {}),
    ("Cs1 and Ci1 x 1.5", {"capacitors": 1.5}),
    ("Cs1 and Ci1 x 2", {"capacitors": 2.0}),
    ("pair area x 0.5", {"pair": 0.5}),
    ("first OTA chopped", {"chopped": True}),
    ("chopped, pair area x 0.5", {"chopped": True, "pair": 0.5}),
    ("chopped, Cs1 and Ci1 x 1.5", {"chopped": True, "capacitors": 1.5}),
    ("chopped, pair x 0.5, Cs1 and Ci1 x 1.5", {"chopped": True, "pair": 0.5, "capacitors": 1.5}),
    ("chopped, pair x 0.25, Cs1 and Ci1 x 1.5", {"chopped": True, "pair": 0.25, "capacitors": 1.5}),
    ("chopped, pair x 0.5, Cs1 and Ci1 x 2", {"chopped": True, "pair": 0.5, "capacitors": 2.0}),
)


def main():
    parser = argparse.ArgumentParser(description="the model's SNDR with the first integrator's noise levers")
    parser.add_argument("blocks", help="block data of one corner, from model_sndr")
    args = parser.parse_args()
    corner = model.Corner(blocks.load(args.blocks))
    print(f"corner {corner.name}, Cvg {1e15 * corner.cvg1:.0f} fF, mean of {len(SEEDS)} seeds, band 1 Hz to 2 kHz")
    print("| Case | SNDR (dB) | Noise (uV) |")
    print("|---|---|---|")
    for name, change in CASES:
        result = price(corner, **change)
        print(f"| {name} | {result['sndr_db']:.2f} | {result['noise_uv']:.2f} |")


if __name__ == "__main__":
    main()
