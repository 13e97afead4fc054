"""The fixed transfer line of the trimmed macro: code = floor(2 LSB/K * T_K)."""

import math

KELVIN_OFFSET = 273.15
LSB_PER_KELVIN = 2.0
V_REF = 0.9
CODES = 1024


def _code(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"a code is a whole number, not {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return code


def celsius_of_code(code):
    """The temperature at the middle of the code's step."""
    return (_code(code) + 0.5) / LSB_PER_KELVIN - KELVIN_OFFSET


def code_of_celsius(celsius):
    kelvin = float(celsius) + KELVIN_OFFSET
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"{celsius!r} C is no temperature")
    return min(CODES - 1, math.floor(LSB_PER_KELVIN * kelvin))


def ideal_code(volts, v_ref=V_REF):
    """The code that an ideal converter gives for an input in volts."""
    volts, v_ref = float(volts), float(v_ref)
    if not (math.isfinite(volts) and math.isfinite(v_ref)) or v_ref <= 0:
        raise ValueError(f"no code for {volts!r} V against {v_ref!r} V")
    return min(CODES - 1, max(0, math.floor(CODES * volts / v_ref)))
