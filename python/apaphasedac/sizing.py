"""Unit-source sizing from the kit's mismatch expression for nfet_01v8."""

import math

# sky130 nfet_01v8 threshold mismatch: sw_mm_vth0 / sqrt(W L), scaled by the kit's geometry terms
PELGROM_MV_UM = 3.356
UNIT_CURRENT = 10e-6 / 255
DNL_STEP_UNITS = 255


def width_factor(w):
    return 0.965 + 0.245 / w


def length_factor(l):
    return 0.992 + 0.064 / l


def area_factor(w, l):
    return 0.999 + 0.056 / (w * l)


def sigma_vth_mv(w, l):
    """Threshold mismatch of one device, mV, W and L in um."""
    if w <= 0 or l <= 0:
        raise ValueError("W and L must be positive")
    return PELGROM_MV_UM / math.sqrt(w * l) * width_factor(w) * length_factor(l) * area_factor(w, l)


def sigma_current(w, l, gm_id):
    """Relative current mismatch sigma(I)/I of one unit at gm/ID in 1/V."""
    if gm_id <= 0:
        raise ValueError("gm/ID must be positive")
    return gm_id * sigma_vth_mv(w, l) * 1e-3


def mid_code_dnl_sigma(sigma_unit):
    """Sigma of the mid-code step in LSB: 128 units against 127 of a binary array."""
    return math.sqrt(DNL_STEP_UNITS) * sigma_unit
