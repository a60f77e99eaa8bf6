#!/usr/bin/env python3
# Interpolator code mapping tests

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from lane import pi_bits  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from checks import Checks  # noqa: E402

# units on I, sign_i, sign_q for a few codes, typed from the mapping table
EXPECTED = {
    0: (16, 1, 1), 5: (11, 1, 1), 15: (1, 1, 1),
    16: (0, 0, 1), 20: (4, 0, 1), 31: (15, 0, 1),
    32: (16, 0, 0), 40: (8, 0, 0), 47: (1, 0, 0),
    48: (0, 1, 0), 63: (15, 1, 0),
}


def weight(code):
    """Signed weights of I and Q for a code."""
    weights, sign_i, sign_q = pi_bits(code)
    on_i = sum(weights)
    return (on_i if sign_i else -on_i), ((16 - on_i) if sign_q else -(16 - on_i))


def main():
    check = Checks("pi_code")

    # check the table
    for code, (on_i, sign_i, sign_q) in EXPECTED.items():
        weights, got_i, got_q = pi_bits(code)
        check(f"code_{code}", (sum(weights), got_i, got_q) == (on_i, sign_i, sign_q))

    # check the thermometer order and that signs change only where their weight is zero
    thermometer = all(pi_bits(code)[0] == sorted(pi_bits(code)[0], reverse=True) for code in range(64))
    check("thermometer_from_w0", thermometer)
    clean = True
    for code in range(64):
        before, after = pi_bits(code), pi_bits(code + 1)
        on_i = sum(after[0])
        if before[1] != after[1] and on_i != 0 and sum(before[0]) != 0:
            clean = False
        if before[2] != after[2] and on_i != 16 and sum(before[0]) != 16:
            clean = False
    check("signs_change_at_zero_weight", clean)

    # check that the phase turns one way by a quarter turn every 16 codes
    import math
    angles = [math.atan2(*reversed(weight(code))) for code in range(65)]
    steps = [(angles[k + 1] - angles[k]) % (2 * math.pi) for k in range(64)]
    check("phase_rises_every_code", all(0 < step < math.pi / 8 for step in steps))
    check("full_turn_in_64_codes", abs(sum(steps) - 2 * math.pi) < 1e-9)

    return 0 if check.summary() else 1


if __name__ == "__main__":
    sys.exit(main())
