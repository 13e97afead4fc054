"""One-point production trim: one reading at a known temperature gives the trim word."""

from .line import KELVIN_OFFSET, LSB_PER_KELVIN, _code

TRIM_MID = 16
TRIM_MAX = 31
# each trim step adds this share of R2 at mid-range, so of the gain
TRIM_STEP = 0.0032
READING_RANGE_C = (-40.0, 125.0)


class TrimError(ValueError):
    pass


def gain_of_word(word):
    """Gain at a trim word, relative to mid-range."""
    return 1.0 + (word - TRIM_MID) * TRIM_STEP


def trim_word(code, celsius, word=TRIM_MID):
    """The trim word that puts a part read as code at celsius, with trim word `word`, on the line."""
    try:
        code = _code(code)
        celsius = float(celsius)
    except (TypeError, ValueError) as error:
        raise TrimError(str(error)) from None
    if not READING_RANGE_C[0] <= celsius <= READING_RANGE_C[1]:
        raise TrimError(f"the known temperature {celsius} C is outside {READING_RANGE_C[0]:g} to {READING_RANGE_C[1]:g} C")
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word <= TRIM_MAX:
        raise TrimError(f"trim word {word!r} is not a whole number from 0 to {TRIM_MAX}")

    # the code's middle is the best estimate of the reading
    ideal = LSB_PER_KELVIN * (celsius + KELVIN_OFFSET)
    gain = (code + 0.5) / ideal / gain_of_word(word)
    wanted = TRIM_MID + (1.0 / gain - 1.0) / TRIM_STEP
    chosen = round(wanted)
    if not 0 <= chosen <= TRIM_MAX:
        raise TrimError(f"code {code} at {celsius:g} C needs {100 * (1 / gain - 1):+.2f}% of gain, beyond the trim's range")
    return chosen
