# --------------------------------------------------------------------------------------
# test_model.py              Model arithmetic and block result reading
# --------------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from lean import model, results
from lean.results import ResultError

CASES = Path(__file__).resolve().parent / "cases"

# ---- synthetic blocks with a linear pass device and a linear amplifier ----------------
# lean_pass: load = K (VIN - G - 50 mV) - 20 nA, so g_mP = K everywhere and the output
# conductance is G_OUT. lean_ea: input = OFFSET + (G - G_rest) / A.
K          = 1e-3
G_OUT      = 1e-6
A          = 100.0
OFFSET     = 1.5e-3
STEP       = 2e-3
LINE       = 1e-3               # V of VOUT - VREF per V of VIN
WHITE      = 1e-12              # V^2/Hz
CORNER     = 50.0               # Hz
CROSSOVER  = 1000.0             # Hz
VDD        = 0.9


def gate_for(load, vin):
    return vin - 0.05 - (load + 20e-9) / K


def synthetic(vins=(0.8, 0.9, 1.0), trim=True, small_signal=True):
    blocks = model.Blocks(vdd=VDD, vref=0.7)
    for vin in vins:
        gate = np.arange(vin - 0.75, vin + 1e-9, 1e-3)
        load = K * (vin - gate - 0.05) - 20e-9
        blocks.add_pass(vin, gate, load, load - G_OUT * 5e-3, 5e-3)
    rest = gate_for(model.LOAD_REST, VDD)
    gate = np.linspace(0.1, 0.89, 200)
    blocks.add_ea(VDD, gate, OFFSET + (gate - rest) / A)
    if trim:
        blocks.trim = {0: OFFSET, -16: OFFSET - 16 * STEP, 15: OFFSET + 15 * STEP}
    blocks.rest_inputs = {vin: OFFSET + LINE * (vin - VDD) for vin in vins}
    if small_signal:
        frequency = np.logspace(0, 6, 121)
        blocks.o1_gain = (frequency, CROSSOVER / frequency)
        noise_frequency = np.logspace(1, 4, 61)
        blocks.input_noise = (noise_frequency, np.sqrt(WHITE * (1 + CORNER / noise_frequency)))
    return blocks


@pytest.fixture
def fitted():
    return model.fit(synthetic())


# ---- known answers -------------------------------------------------------------------
def test_offset_and_trim_step(fitted):
    assert fitted.offset == pytest.approx(OFFSET, rel=1e-9)
    assert fitted.trim_step == pytest.approx(STEP, rel=1e-9)
    assert fitted.error(model.LOAD_REST, VDD, 5) == pytest.approx(OFFSET + 5 * STEP, rel=1e-6)
    assert fitted.error(model.LOAD_REST, VDD, -3) == pytest.approx(OFFSET - 3 * STEP, rel=1e-6)


def test_load_term_falls_with_load(fitted):
    # G falls by (I - 10 uA) / K, which lean_ea's input follows over A
    for load in (1e-6, 50e-6, 200e-6):
        expected = OFFSET - (load - model.LOAD_REST) / (K * A)
        assert fitted.error(load, VDD, 0) == pytest.approx(expected, rel=1e-6)
    assert fitted.error(200e-6, VDD, 0) == pytest.approx(OFFSET - 1.9e-3, rel=1e-6)


def test_line_term(fitted):
    assert fitted.line_sensitivity == pytest.approx(LINE, rel=1e-6)
    rise = fitted.error(model.LOAD_REST, 1.0, 0) - fitted.error(model.LOAD_REST, 0.8, 0)
    assert rise == pytest.approx(0.2 * LINE, rel=1e-6)


def test_gain_and_loop_gain(fitted):
    assert fitted.ea_gain == pytest.approx(A, rel=1e-6)
    assert float(fitted.pass_transconductance(100e-6, VDD)) == pytest.approx(K, rel=1e-6)
    assert float(fitted.output_conductance(100e-6, VDD)) == pytest.approx(G_OUT, rel=1e-6)
    assert float(fitted.local_gain(100e-6)) == pytest.approx(A, rel=1e-6)
    assert float(fitted.loop_gain(100e-6)) == pytest.approx(A * K / G_OUT, rel=1e-6)


def test_figures(fitted):
    figures = fitted.figures(VDD)
    assert figures["offset_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["offset_signed_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["trim_step_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["load_term_mv"] == pytest.approx(199e-6 / (K * A) * 1e3, rel=1e-6)
    assert figures["line_term_mv"] == pytest.approx(0.2, rel=1e-6)
    assert figures["ea_gain_db"] == pytest.approx(40.0, rel=1e-6)
    assert figures["loop_gain_200u_db"] == pytest.approx(100.0, rel=1e-6)


def test_negative_offset_prints_magnitude():
    blocks = synthetic()
    blocks.trim = {0: -OFFSET, -16: -OFFSET - 16 * STEP, 15: -OFFSET + 15 * STEP}
    figures = model.fit(blocks).figures(VDD)
    assert figures["offset_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["offset_signed_mv"] == pytest.approx(-1.5, rel=1e-6)


def test_unity_crossing():
    frequency = np.logspace(0, 6, 121)
    assert model.unity_crossing(frequency, 1000 / frequency) == pytest.approx(1000, rel=1e-9)
    assert model.unity_crossing(frequency, 3000 / frequency) == pytest.approx(3000, rel=1e-9)


def test_noise_fit_and_integral(fitted):
    assert fitted.crossover == pytest.approx(CROSSOVER, rel=1e-9)
    assert fitted.white_noise == pytest.approx(WHITE, rel=1e-3)
    assert fitted.flicker_corner == pytest.approx(CORNER, rel=1e-2)
    numeric, _ = quad(fitted.noise_density, 10, 10e3, limit=500, epsabs=0, epsrel=1e-12)
    assert fitted.noise_rms() == pytest.approx(math.sqrt(numeric), rel=1e-6)


def test_white_spectrum_gives_the_least_corner():
    frequency = np.logspace(1, 3, 41)
    white, corner = model.noise_fit(frequency, np.full_like(frequency, 1e-6), (10, 1000))
    assert white == pytest.approx(1e-12, rel=1e-3)
    assert corner < 1.0


# ---- worst of a set, in both orders ---------------------------------------------------
def test_worst_difference_either_order():
    high_last = model.worst_difference([0.1e-3, 0.2e-3, -0.7e-3], [0, 0, 0])
    high_first = model.worst_difference([-0.7e-3, 0.2e-3, 0.1e-3], [0, 0, 0])
    assert high_last == pytest.approx(0.7e-3)
    assert high_first == pytest.approx(0.7e-3)
    assert model.worst_difference([0, 0], [0.3e-3, -0.5e-3]) == pytest.approx(0.5e-3)
    assert model.worst_difference([-0.5e-3, 0], [0, 0.3e-3]) == pytest.approx(0.5e-3)


def test_worst_difference_refuses_mismatched_or_empty():
    with pytest.raises(ResultError):
        model.worst_difference([1, 2], [1])
    with pytest.raises(ResultError):
        model.worst_difference([], [])
    with pytest.raises(ResultError):
        model.worst_difference([1, float("nan")], [1, 1])


# ---- missing and garbled block results ------------------------------------------------
def test_missing_trim_runs_fail():
    with pytest.raises(ResultError, match="trim"):
        model.fit(synthetic(trim=False))


def test_missing_small_signal_fails():
    with pytest.raises(ResultError, match="ac or noise"):
        model.fit(synthetic(small_signal=False))


def test_single_vin_has_no_line_term():
    with pytest.raises(ResultError, match="line"):
        model.fit(synthetic(vins=(0.9,)))


def test_pass_curve_must_fall():
    blocks = model.Blocks(vdd=VDD, vref=0.7)
    gate = np.linspace(0.2, 0.9, 50)
    with pytest.raises(ResultError, match="not falling"):
        blocks.add_pass(VDD, gate, gate * 1e-4, gate * 1e-4, 5e-3)


def test_load_outside_the_pass_curve_fails():
    blocks = synthetic()
    with pytest.raises(ResultError, match="outside"):
        blocks.gate(1.0, VDD)


def test_amplifier_that_falls_fails():
    blocks = synthetic()
    gate = np.linspace(0.1, 0.89, 200)
    with pytest.raises(ResultError, match="rise"):
        blocks.add_ea(VDD, gate, -gate / A)


def test_no_unity_crossing_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(ResultError, match="does not fall through 1"):
        model.unity_crossing(frequency, np.full_like(frequency, 10.0))


def test_blocks_round_trip(tmp_path):
    blocks = synthetic()
    blocks.save(tmp_path / "blocks.json")
    again = model.Blocks.load(tmp_path / "blocks.json")
    assert model.fit(again).as_dict() == pytest.approx(model.fit(blocks).as_dict(), rel=1e-12)


def test_garbled_block_record_fails():
    with pytest.raises(ResultError, match="garbled"):
        model.Blocks.load(CASES / "blocks_garbled.json")
    with pytest.raises(ResultError, match="no block record"):
        model.Blocks.load(CASES / "no_such_blocks.json")


# ---- reading ngspice tables and figures ----------------------------------------------
def test_read_table():
    table = results.read_table(CASES / "model_table.txt", ["gate", "load"])
    assert list(table["gate"]) == [0.1, 0.2, 0.3]
    assert list(table["load"]) == [2.5e-4, 1.5e-4, -5e-6]


@pytest.mark.parametrize("name, message", [
    ("model_table_garbled.txt", "not a number"),
    ("model_table_short.txt", "fields against"),
    ("model_table_nan.txt", "not finite"),
    ("model_table_empty.txt", "no data rows"),
    ("no_such_table.txt", "no such result"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(ResultError, match=message):
        results.read_table(CASES / name, ["gate", "load"])


def test_missing_column_fails():
    with pytest.raises(ResultError, match="no column input"):
        results.read_table(CASES / "model_table.txt", ["gate", "input"])


def test_read_figures():
    text = (CASES / "model_log.txt").read_text()
    figures = results.read_figures(text, ["input_low", "input_high", "gate_rest"])
    assert figures == {"input_low": -7.39e-05, "input_high": -5.21e-05, "gate_rest": 0.611}


def test_figure_with_trailing_words_is_not_read():
    text = (CASES / "model_log.txt").read_text()
    with pytest.raises(ResultError, match="no figure out_0"):
        results.read_figures(text, ["out_0"])


def test_garbled_figure_fails():
    text = (CASES / "model_log_garbled.txt").read_text()
    with pytest.raises(ResultError, match="not a number"):
        results.read_figures(text, ["input_low", "input_high"])


def test_nan_figure_fails():
    with pytest.raises(ResultError, match="not finite"):
        results.read_figures("gate_rest = nan\n", ["gate_rest"])
