"""Command line: the trim word from one reading, and the transfer line."""

import argparse
import sys

from .line import celsius_of_code, code_of_celsius, ideal_code
from .trim import TRIM_MID, TrimError, trim_word


def _whole(text):
    try:
        return int(text, 10)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="khutor_trim", description="production trim of khutor-thermo")
    commands = parser.add_subparsers(dest="command", required=True)
    trim = commands.add_parser("trim", help="trim word from one reading at a known temperature")
    trim.add_argument("code", type=_whole)
    trim.add_argument("celsius", type=float)
    trim.add_argument("--word", type=_whole, default=TRIM_MID, help="trim word during the reading (default 16)")
    celsius = commands.add_parser("celsius", help="temperature of a code")
    celsius.add_argument("code", type=_whole)
    code = commands.add_parser("code", help="code of a temperature, or of a voltage with --volts")
    code.add_argument("value", type=float)
    code.add_argument("--volts", action="store_true")
    code.add_argument("--vref", type=float, default=0.9)
    args = parser.parse_args(argv)

    try:
        if args.command == "trim":
            print(trim_word(args.code, args.celsius, args.word))
        elif args.command == "celsius":
            print(f"{celsius_of_code(args.code):.2f}")
        else:
            print(ideal_code(args.value, args.vref) if args.volts else code_of_celsius(args.value))
    except (TrimError, ValueError) as error:
        print(f"khutor_trim: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
