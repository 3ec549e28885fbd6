#!/usr/bin/env python3
import itertools
import math

# R_in is 32 units, so the differential tap at f dB lies 16 * 10^((f - 0.06)/20) units from the
# centre on each side. The 0.06 dB puts the 6.02 dB coarse step error in the middle of the range.
UNITS_PER_HALF_RIN = 16
STEP_CENTRING_DB = 0.06
TARGETS = [UNITS_PER_HALF_RIN * 10 ** ((tap - STEP_CENTRING_DB) / 20) for tap in range(6)]

# fractions are 2 to 5 units in parallel, at most two of them between taps
FRACTIONS = {(): 0.0}
for count in (1, 2):
    for combination in itertools.combinations_with_replacement((2, 3, 4, 5), count):
        FRACTIONS[combination] = sum(1 / k for k in combination)


def compose():
    position, pieces = 0.0, []
    for target in TARGETS:
        best = None
        for whole in range(40):
            for combination, value in FRACTIONS.items():
                end = position + whole + value
                cost = abs(end - target) + 0.004 * len(combination)
                if best is None or cost < best[0]:
                    best = (cost, whole, combination, end)
        _, whole, combination, end = best
        pieces.append((whole, combination, end))
        position = end
    return pieces


if __name__ == "__main__":
    print("tap  units in series  parallel groups  position  target  error dB")
    for tap, ((whole, combination, end), target) in enumerate(zip(compose(), TARGETS)):
        groups = " ".join(f"1/{k}" for k in combination) or "-"
        print(f"{tap:3d}  {whole:15d}  {groups:15s}  {end:8.4f}  {target:6.3f}  {20 * math.log10(end / target):+.4f}")
