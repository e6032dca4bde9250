# --------------------------------------------------------------------------------------
# test_trim.py               Tests of the production trim solver
# --------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from lean import trim

ROOT = Path(__file__).resolve().parent.parent

# ---- known readings -------------------------------------------------------------------
# Each code follows from the rounding rule v = round(-(VOUT - VREF) / 2 mV), halves away
# from zero, clamped to -16..15. The comments give offset, -offset / 2 mV and code.
KNOWN = [
    ("0.7070", "0.7", -4),   # +7.0 mV -> -3.5 -> -4 (half away from zero)
    ("0.6948", "0.7", 3),    # -5.2 mV -> +2.6 -> +3
    ("0.7030", "0.7", -2),   # +3.0 mV -> -1.5 -> -2 (half away from zero)
    ("0.6970", "0.7", 2),    # -3.0 mV -> +1.5 -> +2 (half away from zero)
    ("0.7050", "0.7", -3),   # +5.0 mV -> -2.5 -> -3 (half away from zero, half to even gives -2)
    ("0.6990", "0.7", 1),    # -1.0 mV -> +0.5 -> +1 (half away from zero, half to even gives 0)
    ("0.7009", "0.7", 0),    # +0.9 mV -> -0.45 -> 0
    ("0.7011", "0.7", -1),   # +1.1 mV -> -0.55 -> -1
    ("0.6989", "0.7", 1),    # -1.1 mV -> +0.55 -> +1
    ("0.7", "0.7", 0),       # no offset
    ("0.4189", "0.4", -9),   # +18.9 mV -> -9.45 -> -9
    ("0.3773", "0.4", 11),   # -22.7 mV -> +11.35 -> +11
    ("0.7120", "0.7", -6),   # +12.0 mV -> -6
    ("0.6880", "0.7", 6),    # -12.0 mV -> +6
    ("0.7310", "0.7", -16),  # +31 mV -> -15.5 -> -16, the last code in range
    ("0.6710", "0.7", 15),   # -29 mV -> +14.5 -> +15, the last code in range
]

# saturated beyond the range
SATURATED = [
    ("0.7400", "0.7", -16),  # +40 mV -> -20 -> -16
    ("0.6600", "0.7", 15),   # -40 mV -> +20 -> +15
    ("0.7330", "0.7", -16),  # +33 mV -> -16.5 -> -17 -> -16
    ("0.6690", "0.7", 15),   # -31 mV -> +15.5 -> +16 -> +15
    ("1.2", "0.7", -16),     # +500 mV
    ("0", "0.7", 15),        # -700 mV
]

# Each word is the code in 5-bit two's complement, TRIM4 first, so a negative code reads
# as 32 + code.
WORDS = {
    -16: (1, 0, 0, 0, 0),
    -9: (1, 0, 1, 1, 1),     # 32 - 9 = 23 = 10111
    -6: (1, 1, 0, 1, 0),     # 32 - 6 = 26 = 11010
    -4: (1, 1, 1, 0, 0),     # 32 - 4 = 28 = 11100
    -2: (1, 1, 1, 1, 0),     # 32 - 2 = 30 = 11110
    -3: (1, 1, 1, 0, 1),     # 32 - 3 = 29 = 11101
    -1: (1, 1, 1, 1, 1),
    0: (0, 0, 0, 0, 0),
    1: (0, 0, 0, 0, 1),
    2: (0, 0, 0, 1, 0),
    3: (0, 0, 0, 1, 1),
    6: (0, 0, 1, 1, 0),
    11: (0, 1, 0, 1, 1),
    15: (0, 1, 1, 1, 1),
}


def solve(*args, stdin=None):
    """Run the command line and return its status, its 'name = value' lines as a dict, stdout and stderr."""
    done = subprocess.run([sys.executable, "-m", "lean.trim", *map(str, args)], cwd=ROOT, input=stdin,
                          capture_output=True, text=True, timeout=60)
    lines = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, lines, done.stdout, done.stderr


def word_of(lines):
    return tuple(int(lines[pin]) for pin in ("trim4", "trim3", "trim2", "trim1", "trim0"))


# ---- solver ---------------------------------------------------------------------------
@pytest.mark.parametrize("vout, vref, expected", KNOWN + SATURATED)
def test_code_from_strings_and_floats(vout, vref, expected):
    assert trim.code(vout, vref) == expected
    assert trim.code(float(vout), float(vref)) == expected


@pytest.mark.parametrize("code, word", WORDS.items())
def test_bits_of_known_codes(code, word):
    assert trim.bits(code) == word


def test_bits_read_back_as_twos_complement():
    weights = (-16, 8, 4, 2, 1)
    for code in range(-16, 16):
        assert sum(w * b for w, b in zip(weights, trim.bits(code))) == code


@pytest.mark.parametrize("bad", [-17, 16, 1.0, True, "3"])
def test_bits_refuses_what_is_no_code(bad):
    with pytest.raises(ValueError):
        trim.bits(bad)


def test_trim_cancels_offset_to_half_a_step():
    # Code v moves VOUT by +2v mV, so inside the range the residual is at most 1 mV.
    for tenth_mv in range(-310, 311):
        offset_mv = tenth_mv / 10
        v = trim.code(f"{0.7 + offset_mv / 1000:.5f}", "0.7")
        assert abs(offset_mv + 2 * v) <= 1.0 + 1e-9, (offset_mv, v)


# ---- command line ---------------------------------------------------------------------
@pytest.mark.parametrize("vout, vref, expected", KNOWN + SATURATED)
@pytest.mark.parametrize("vout_first", [True, False])
def test_command_line_file_in_both_orders(tmp_path, vout, vref, expected, vout_first):
    lines = [f"vout = {vout}", f"vref = {vref}"]
    reading = tmp_path / "reading.txt"
    reading.write_text("\n".join(lines if vout_first else lines[::-1]) + "\n")
    status, out, stdout, stderr = solve(reading)
    assert status == 0, stderr
    assert int(out["code"]) == expected
    assert word_of(out) == trim.bits(expected)
    assert f"bits TRIM4..TRIM0: {''.join(map(str, trim.bits(expected)))}" in stdout.splitlines()


@pytest.mark.parametrize("vout, vref, expected", KNOWN[:4])
def test_command_line_options_and_stdin(vout, vref, expected):
    status, out, _, stderr = solve("--vout", vout, "--vref", vref)
    assert status == 0, stderr
    assert int(out["code"]) == expected and word_of(out) == WORDS[expected]
    status, out, _, stderr = solve(stdin=f"vref = {vref}\nvout = {vout}\n")
    assert status == 0, stderr
    assert int(out["code"]) == expected and word_of(out) == WORDS[expected]


def test_command_line_reads_a_bench_log():
    log = "Circuit: trim bench\n\nDoing analysis at TEMP = 27.000000\nvref = 7.000000e-01\nnoise = 3\nvout = 7.070000e-01\n"
    status, out, _, stderr = solve(stdin=log)
    assert status == 0, stderr
    assert out["code"] == "-4" and word_of(out) == (1, 1, 1, 0, 0)


def test_command_line_says_when_it_saturates():
    status, out, _, stderr = solve("--vout", "0.74", "--vref", "0.7")
    assert status == 0 and out["code"] == "-16" and "saturated" in stderr


GARBLED = [
    "",                                   # empty
    "vout = 0.707\n",                     # vref missing
    "vref = 0.7\n",                       # vout missing
    "vout =\nvref = 0.7\n",               # empty value
    "vout = abc\nvref = 0.7\n",           # text
    "vout = 0.707 V\nvref = 0.7\n",       # a unit is not a number
    "vout = 707m\nvref = 0.7\n",          # nor is a SPICE suffix
    "vout = nan\nvref = 0.7\n",
    "vout = 0.707\nvref = inf\n",
    "vout = -inf\nvref = 0.7\n",
    "vout = 1e999\nvref = 0.7\n",         # overflows to inf
    "vout = 0.707\nvout = 0.701\nvref = 0.7\n",  # given twice
]


@pytest.mark.parametrize("text", GARBLED)
def test_command_line_refuses_a_garbled_file(tmp_path, text):
    reading = tmp_path / "reading.txt"
    reading.write_text(text)
    for run in (solve(reading), solve(stdin=text)):
        status, out, stdout, stderr = run
        assert status != 0
        assert "error" in stderr
        assert "code" not in out and stdout == ""


@pytest.mark.parametrize("args", [
    ["--vout", "nan", "--vref", "0.7"],
    ["--vout", "0.707", "--vref", "inf"],
    ["--vout", "abc", "--vref", "0.7"],
    ["--vout", "", "--vref", "0.7"],
    ["--vout", "0.707"],
    ["--vref", "0.7"],
    ["/nonexistent/reading.txt"],
])
def test_command_line_refuses_a_bad_reading(args):
    status, out, stdout, stderr = solve(*args)
    assert status != 0
    assert "error" in stderr
    assert stdout == ""


@pytest.mark.parametrize("vout, vref", [(float("nan"), 0.7), (0.707, float("inf")), ("", "0.7"), (None, 0.7)])
def test_code_refuses_a_bad_reading(vout, vref):
    with pytest.raises(trim.ReadingError):
        trim.code(vout, vref)
