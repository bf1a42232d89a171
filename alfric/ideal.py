# =============================================================================
# ideal.py  Ideal RSD algorithm and offset read-out
# =============================================================================

import math

# -----------------------------------------------------------------------------
# Converter constants
# -----------------------------------------------------------------------------

VRL       = 0.3           # V
VCM       = 0.8           # V
VRH       = 1.3           # V
LSB       = 1.0 / 256     # V
THRESHOLD = 0.125         # V from Vcm, both comparators
DAC_LEVEL = 0.5           # V from Vcm, sub-DAC levels VRH and VRL
DIGITS    = 8
CODE_MAX  = 255


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def _finite(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _digit_list(digits, count):
    if digits is None:
        raise ValueError("digits are missing")
    digits = list(digits)
    if len(digits) != count:
        raise ValueError(f"expected {count} digits, got {len(digits)}")
    for k, digit in enumerate(digits):
        if isinstance(digit, bool) or digit not in (-1, 0, 1):
            raise ValueError(f"digit D{k} is {digit!r}, not -1, 0 or +1")
    return [int(digit) for digit in digits]


# -----------------------------------------------------------------------------
# Ideal transfer
# -----------------------------------------------------------------------------

def ideal_code(vin):
    """Code of the ideal converter, floor((vin - VRL)/LSB - 1/4) in 0..255."""
    vin = _finite(vin, "vin")
    code = math.floor((vin - VRL) / LSB - 0.25)
    return min(max(code, 0), CODE_MAX)


def rsd_digits(vin, threshold=THRESHOLD):
    """Run the ideal residue recursion from vin.

    Returns (digits, residues), eight of each. residues[k] is the residue in
    volts from Vcm that digit Dk was decided on, so residues[0] is vin - Vcm
    and residues[7] is the output at the end of cycle 8.
    """
    vin = _finite(vin, "vin")
    threshold = _finite(threshold, "threshold")
    if not 0 < threshold < DAC_LEVEL:
        raise ValueError(f"threshold {threshold} V lies outside 0 to {DAC_LEVEL} V")

    residue = vin - VCM
    digits = []
    residues = []
    for _ in range(DIGITS):
        if residue > threshold:
            digit = 1
        elif residue < -threshold:
            digit = -1
        else:
            digit = 0
        digits.append(digit)
        residues.append(residue)
        residue = 2 * residue - digit * DAC_LEVEL
    return digits, residues


def rsd_code(digits):
    """Shift-and-add of eight digits: floor(sum((Dk + 1) 2^(6-k)))."""
    digits = _digit_list(digits, DIGITS)

    # Half-LSB units keep the last digit's weight of 1/2 an integer
    twice = sum((digit + 1) << (DIGITS - 1 - k) for k, digit in enumerate(digits))
    return twice >> 1


# -----------------------------------------------------------------------------
# Offset read-out
# -----------------------------------------------------------------------------

def input_estimate(digits, last_residue):
    """Input in volts from Vcm given by D0..D6 and the residue after them."""
    digits = _digit_list(digits, DIGITS)
    last_residue = _finite(last_residue, "last_residue")

    # A residue beyond the sub-DAC levels is outside the op-amp's swing, so
    # the estimate would be wrong by an unknown amount.
    if abs(last_residue) > DAC_LEVEL:
        raise ValueError(
            f"last residue {last_residue} V lies outside +-{DAC_LEVEL} V from Vcm")

    estimate = sum(digits[k] * DAC_LEVEL * 2.0 ** -(k + 1) for k in range(DIGITS - 1))
    return estimate + last_residue * 2.0 ** -(DIGITS - 1)


def offset_from_conversion(digits, last_residue, vin):
    """Input-referred offset in LSB of one conversion, positive when it reads high.

    digits are D0..D7 as -1, 0 or +1 (D7 is checked but not used),
    last_residue is vout - Vcm in volts at the end of cycle 8 and vin the
    applied input in volts.
    """
    vin = _finite(vin, "vin")
    estimate = input_estimate(digits, last_residue)
    return (estimate - (vin - VCM)) / LSB
