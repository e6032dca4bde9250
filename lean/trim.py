"""Production trim solver for LEAN.

One untrimmed reading, VOUT and VREF in volts at 10 uA, 27 C and VIN 0.9 V, gives the trim code

    v = clamp(round(-(VOUT - VREF) / 2 mV), -16, 15)

Code v moves VOUT by +2v mV, so the code cancels the offset to within half a step (1 mV).
round() here is round half away from zero: an offset of exactly +3 mV gives -2, and -3 mV gives +2.
The reading is taken as the decimal number it was written as, so a half step stays a half step
(0.703 - 0.700 is 1.5 steps, not the 1.4999... that binary floats make of it).

The code drives the pins TRIM4..TRIM0 as a 5-bit two's complement word, TRIM4 the sign.

Command line, from a reading given as options or as lines 'vout = X' and 'vref = Y' (any order,
other lines ignored, as in a bench's log) in a file or on standard input:

    python3 -m lean.trim --vout 0.7052 --vref 0.7
    python3 -m lean.trim reading.txt
"""

import argparse
import math
import re
import sys
from decimal import ROUND_HALF_UP, Decimal

STEP_V = Decimal("0.002")  # VOUT moves 2 mV per code
CODE_MIN, CODE_MAX = -16, 15  # 5-bit two's complement
PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_READING = re.compile(r"\s*(vout|vref)\s*=(.*)", re.IGNORECASE)


class ReadingError(ValueError):
    """A reading that is missing, empty, not a number or not finite."""


def volts(value, name="reading"):
    """A reading in volts as an exact Decimal: a plain decimal number, finite."""
    text = str(value).strip()
    if not text:
        raise ReadingError(f"{name} is empty")
    if not _NUMBER.fullmatch(text):
        what = "not finite" if text.lower().lstrip("+-") in ("nan", "inf", "infinity") else "not a number"
        raise ReadingError(f"{name} = {text!r} is {what}")
    number = Decimal(text)
    if not math.isfinite(float(number)):
        raise ReadingError(f"{name} = {text!r} is not finite")
    return number


def steps(vout, vref):
    """The code before the clamp: -(VOUT - VREF) / 2 mV, rounded half away from zero."""
    offset = volts(vout, "vout") - volts(vref, "vref")
    return int((-offset / STEP_V).to_integral_value(rounding=ROUND_HALF_UP))


def code(vout, vref):
    """The trim code for one untrimmed reading, saturated to -16..15."""
    return max(CODE_MIN, min(CODE_MAX, steps(vout, vref)))


def bits(code):
    """The pins TRIM4..TRIM0 of a code, as a tuple of five 0/1, TRIM4 (the sign) first."""
    if isinstance(code, bool) or not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code!r} is not an integer from {CODE_MIN} to {CODE_MAX}")
    word = code & 0b11111  # two's complement in 5 bits
    return tuple((word >> i) & 1 for i in range(4, -1, -1))


def read(text):
    """(vout, vref) as written in lines 'vout = X' and 'vref = Y'; each must appear once."""
    found = {}
    for line in text.splitlines():
        match = _READING.fullmatch(line)
        if match:
            name = match[1].lower()
            if name in found:
                raise ReadingError(f"{name} is given twice")
            found[name] = match[2].strip()
    for name in ("vout", "vref"):
        if name not in found:
            raise ReadingError(f"no line '{name} = X' in the reading")
        volts(found[name], name)
    return found["vout"], found["vref"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lean.trim", description=__doc__.split("\n")[0])
    parser.add_argument("file", nargs="?", help="a file with lines 'vout = X' and 'vref = Y' (default: standard input)")
    parser.add_argument("--vout", help="untrimmed VOUT in volts")
    parser.add_argument("--vref", help="VREF in volts")
    args = parser.parse_args(argv)
    try:
        if args.vout is not None or args.vref is not None:
            if args.file:
                parser.error("give either --vout and --vref, or a file, not both")
            if args.vout is None or args.vref is None:
                raise ReadingError("--vout and --vref must both be given")
            vout, vref = args.vout, args.vref
        elif args.file and args.file != "-":
            with open(args.file) as stream:
                vout, vref = read(stream.read())
        elif sys.stdin is None or sys.stdin.isatty():
            raise ReadingError("no reading: give --vout and --vref, or a file")
        else:
            vout, vref = read(sys.stdin.read())
        raw = steps(vout, vref)
    except (ReadingError, OSError) as error:
        print(f"lean.trim: error: {error}", file=sys.stderr)
        return 1
    chosen = max(CODE_MIN, min(CODE_MAX, raw))
    if chosen != raw:
        offset_mv = (volts(vout) - volts(vref)) * 1000
        print(f"lean.trim: note: offset {offset_mv:+.3f} mV is beyond the trim range; code saturated at {chosen}",
              file=sys.stderr)
    word = bits(chosen)
    print(f"code = {chosen}")
    for pin, bit in zip(PINS, word):
        print(f"{pin} = {bit}")
    print("bits TRIM4..TRIM0: " + "".join(map(str, word)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
