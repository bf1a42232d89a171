# =============================================================================
# test_ideal.py  Ideal RSD algorithm and offset read-out
# =============================================================================

import math

import numpy as np
import pytest

from alfric.ideal import (LSB, VCM, VRL, ideal_code, input_estimate,
                          offset_from_conversion, rsd_code, rsd_digits)


def transition(code, threshold, low=0.25, high=1.35):
    """Lowest input that converts to code or more, by bisection."""
    for _ in range(60):
        middle = (low + high) / 2
        if rsd_code(rsd_digits(middle, threshold)[0]) >= code:
            high = middle
        else:
            low = middle
    return high


# -----------------------------------------------------------------------------
# Conversion
# -----------------------------------------------------------------------------

def test_hand_worked_conversion():
    # vin = 1.0 V, v0 = +0.2 V:
    #   +0.2 -> D0 = +1, v = 0.4 - 0.5 = -0.1 -> D1 =  0, v = -0.2
    #        -> D2 = -1, v = -0.4 + 0.5 = +0.1 -> D3 =  0, v = +0.2
    #        -> D4 = +1, v = -0.1 -> D5 = 0, v = -0.2 -> D6 = -1, v = +0.1 -> D7 = 0
    # code = 2*64 + 1*32 + 0*16 + 1*8 + 2*4 + 1*2 + 0*1 + 1*0.5 = 178.5 -> 178
    digits, residues = rsd_digits(1.0)
    assert digits == [1, 0, -1, 0, 1, 0, -1, 0]
    assert residues == pytest.approx([0.2, -0.1, -0.2, 0.1, 0.2, -0.1, -0.2, 0.1], abs=1e-12)
    assert rsd_code(digits) == 178
    assert ideal_code(1.0) == 178


def test_code_formula_over_sweep():
    # Step and start chosen to stay clear of the transitions
    inputs = np.arange(0.2 + LSB / 13, 1.4, LSB / 7.13)
    for vin in inputs:
        expected = min(max(math.floor((vin - VRL) / LSB - 0.25), 0), 255)
        assert ideal_code(vin) == expected
        assert rsd_code(rsd_digits(vin)[0]) == expected, vin


def test_ends_of_range():
    assert rsd_digits(1.4)[0] == [1] * 8
    assert rsd_digits(0.2)[0] == [-1] * 8
    assert rsd_code([1] * 8) == 255
    assert rsd_code([-1] * 8) == 0
    assert ideal_code(2.0) == 255
    assert ideal_code(-1.0) == 0


def test_mid_scale_transition():
    assert transition(128, 0.125) == pytest.approx(VCM + LSB / 4, abs=1e-9)
    assert transition(129, 0.125) == pytest.approx(VCM + 5 * LSB / 4, abs=1e-9)
    assert ideal_code(VCM + LSB / 4 - 1e-6) == 127
    assert ideal_code(VCM + LSB / 4 + 1e-6) == 128


def test_half_weight_last_digit():
    assert rsd_code([0] * 7 + [1]) == 128
    assert rsd_code([0] * 7 + [0]) == 127
    assert rsd_code([0] * 7 + [-1]) == 127
    assert rsd_code([1] + [0] * 7) == 191
    assert rsd_code([-1] + [0] * 7) == 63


def test_wide_code_127_with_quarter_volt_thresholds():
    # At +-0.25 V code 127 is 1.5 LSB wide, from Vcm - LSB to Vcm + LSB/2
    lower = transition(127, 0.25)
    upper = transition(128, 0.25)
    assert (upper - lower) / LSB == pytest.approx(1.5, abs=1e-6)
    assert (upper - VCM) / LSB == pytest.approx(0.5, abs=1e-6)
    assert (transition(129, 0.25) - upper) / LSB == pytest.approx(1.0, abs=1e-6)
    assert (transition(128, 0.125) - transition(127, 0.125)) / LSB == pytest.approx(1.0, abs=1e-6)


def test_malformed_digits():
    for digits in (None, [0] * 7, [0] * 9, [0] * 7 + [2], [0] * 7 + [0.5],
                   [0] * 7 + [True], [0] * 7 + ["1"]):
        with pytest.raises(ValueError):
            rsd_code(digits)


# -----------------------------------------------------------------------------
# Offset read-out
# -----------------------------------------------------------------------------

def test_offset_known_case():
    # A converter that reads 3.3 LSB high turns vin into the digits and
    # residue of vin + 3.3 LSB
    vin = 0.9123
    digits, residues = rsd_digits(vin + 3.3 * LSB)
    assert offset_from_conversion(digits, residues[7], vin) == pytest.approx(3.3, abs=1e-9)
    digits, residues = rsd_digits(vin - 7.25 * LSB)
    assert offset_from_conversion(digits, residues[7], vin) == pytest.approx(-7.25, abs=1e-9)


def test_offset_hand_worked():
    # D0..D6 = +1 0 -1 0 +1 0 -1 and v7 = +0.1 V:
    # 0.25 - 0.0625 + 0.015625 - 0.00390625 + 0.1/128 = 0.2 V from Vcm
    digits = [1, 0, -1, 0, 1, 0, -1, 0]
    assert input_estimate(digits, 0.1) == pytest.approx(0.2, abs=1e-12)
    assert offset_from_conversion(digits, 0.1, 1.0) == pytest.approx(0.0, abs=1e-9)
    # The residue carries a weight of 1/128: 0.25 V more is half an LSB
    assert offset_from_conversion(digits, 0.35, 1.0) == pytest.approx(0.5, abs=1e-9)
    assert offset_from_conversion(digits, 0.1, 1.0 + LSB) == pytest.approx(-1.0, abs=1e-9)


def test_offset_over_inputs():
    for vin in np.linspace(0.35, 1.25, 37):
        for offset in (-12.0, -0.4, 0.0, 0.39, 12.0):
            digits, residues = rsd_digits(vin + offset * LSB)
            assert offset_from_conversion(digits, residues[7], vin) == pytest.approx(offset, abs=1e-6)


def test_offset_missing_or_malformed():
    digits = [1, 0, -1, 0, 1, 0, -1, 0]
    with pytest.raises(ValueError):
        offset_from_conversion(None, 0.1, 1.0)
    with pytest.raises(ValueError):
        offset_from_conversion(digits[:7], 0.1, 1.0)
    with pytest.raises(ValueError):
        offset_from_conversion([1, 0, -1, 0, 1, 0, 2, 0], 0.1, 1.0)
    for residue in (None, float("nan"), float("inf"), "0.1x", 0.9):
        with pytest.raises(ValueError):
            offset_from_conversion(digits, residue, 1.0)
    for vin in (None, float("nan"), "one"):
        with pytest.raises(ValueError):
            offset_from_conversion(digits, 0.1, vin)
