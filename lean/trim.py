# --------------------------------------------------------------------------------------
# trim.py                    Production trim solver
# --------------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from decimal import ROUND_HALF_UP, Decimal

# ---- trim word ------------------------------------------------------------------------
# Code v moves VOUT by +2v mV, so the rounded code cancels the offset to within 1 mV.
STEP_V = Decimal("0.002")
CODE_MIN, CODE_MAX = -16, 15  # 5-bit two's complement
PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_READING = re.compile(r"\s*(vout|vref)\s*=(.*)", re.IGNORECASE)


# ---- reading --------------------------------------------------------------------------
class ReadingError(ValueError):
    """A reading that is missing, empty, not a number or not finite."""


def volts(value, name="reading"):
    """A reading in volts as an exact Decimal, refused unless a plain finite number."""
    text = str(value).strip()
    if not text:
        raise ReadingError(f"{name} is empty")
    if not _NUMBER.fullmatch(text):
        what = "not finite" if text.lower().lstrip("+-") in ("nan", "inf", "infinity") else "not a number"
        raise ReadingError(f"{name} = {text!r} is {what}")
    # The reading is kept as the decimal it was written as, because binary floats turn
    # a half step into 1.4999... steps (0.703 - 0.700).
    number = Decimal(text)
    if not math.isfinite(float(number)):
        raise ReadingError(f"{name} = {text!r} is not finite")
    return number


# ---- code -----------------------------------------------------------------------------
def steps(vout, vref):
    """The code before the clamp: -(VOUT - VREF) / 2 mV, rounded half away from zero."""
    # Halves are rounded away from zero, not to even as by round(), so +3 mV gives -2
    # and -3 mV gives +2.
    offset = volts(vout, "vout") - volts(vref, "vref")
    return int((-offset / STEP_V).to_integral_value(rounding=ROUND_HALF_UP))


def code(vout, vref):
    """The trim code for one untrimmed reading at 10 uA, 27 C and VIN 0.9 V, within -16..15."""
    return max(CODE_MIN, min(CODE_MAX, steps(vout, vref)))


def bits(code):
    """The pins TRIM4..TRIM0 of a code, as a tuple of five 0/1, TRIM4 (the sign) first."""
    if isinstance(code, bool) or not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code!r} is not an integer from {CODE_MIN} to {CODE_MAX}")
    word = code & 0b11111  # two's complement in 5 bits
    return tuple((word >> i) & 1 for i in range(4, -1, -1))


def read(text):
    """(vout, vref) from lines 'vout = X' and 'vref = Y', each given once, others ignored."""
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


# ---- command line ---------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lean.trim", description="Production trim solver for LEAN.")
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
