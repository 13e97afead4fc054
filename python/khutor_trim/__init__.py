"""Transfer line and production trim of khutor-thermo."""

from .line import LSB_PER_KELVIN, V_REF, code_of_celsius, celsius_of_code, ideal_code
from .trim import TrimError, TRIM_MID, TRIM_STEP, trim_word

__all__ = ["LSB_PER_KELVIN", "V_REF", "code_of_celsius", "celsius_of_code", "ideal_code",
           "TrimError", "TRIM_MID", "TRIM_STEP", "trim_word"]
