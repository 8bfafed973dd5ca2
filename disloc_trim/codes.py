CODES = range(-16, 16)
UNTRIMMED = 0


def bits(code):
    if code not in CODES:
        raise ValueError(f"trim code {code} lies outside -16 to +15")
    return tuple((code >> position) & 1 for position in (4, 3, 2, 1, 0))


def from_bits(pattern):
    if len(pattern) != 5 or set(pattern) - {"0", "1"}:
        raise ValueError(f"trim pattern {pattern!r} is not five binary digits (trim4 first)")
    value = int(pattern, 2)
    return value - 32 if value >= 16 else value


def pattern(code):
    return "".join(map(str, bits(code)))


def pick_code(vth_untrimmed, ratios, target):
    """Return (code, predicted threshold, reachable). ratios maps each code to its predicted threshold over that of 00000."""
    if vth_untrimmed <= 0:
        raise ValueError(f"untrimmed threshold {vth_untrimmed} V is not positive")
    predicted = {code: vth_untrimmed * ratio for code, ratio in ratios.items()}
    lowest, highest = min(predicted.values()), max(predicted.values())
    reachable = lowest <= target <= highest

    # Ties go to the code nearer 00000 so that an exact midpoint is repeatable.
    code = min(predicted, key=lambda one: (abs(predicted[one] - target), abs(one), one))
    return code, predicted[code], reachable


def spread(values):
    values = list(values)
    if not values:
        raise ValueError("no values to take a spread of")
    return max(values) - min(values)
