"""Code and temperature of the main job's conversion, read from signoff's summary."""

import re
import sys
from pathlib import Path

from .line import CODES, celsius_of_code

_RUN = re.compile(r"^convert (\S+) (.*?): (.*)$")
_WORD = re.compile(r"(\w+)=(\S+?),?(?=\s|$)")


class ReportError(ValueError):
    pass


def conversion(text):
    """Corner, conditions and code of the one conversion in the summary."""
    runs = [match for match in map(_RUN.match, text.splitlines()) if match]
    if len(runs) != 1:
        raise ReportError(f"expected one line 'convert CORNER ...: ...', found {len(runs)}")
    corner, conditions, figures = runs[0].groups()
    values = dict(_WORD.findall(figures))
    if "code" not in values:
        raise ReportError(f"the conversion printed no code: {figures.strip()}")
    try:
        number = float(values["code"])
    except ValueError:
        raise ReportError(f"code {values['code']!r} is not a number") from None
    if not number.is_integer() or not 0 <= number < CODES:
        raise ReportError(f"code {values['code']} is not a 10-bit code")
    return corner, conditions, int(number)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m khutor_trim.report SUMMARY", file=sys.stderr)
        return 2
    try:
        corner, conditions, code = conversion(Path(argv[0]).read_text())
    except (OSError, ReportError) as error:
        print(f"khutor_trim.report: {error}", file=sys.stderr)
        return 1
    print(f"{corner} {conditions}: code {code}, {celsius_of_code(code):.2f} C on the transfer line (trim word 16, untrimmed)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
