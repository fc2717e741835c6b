import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import model_bench  # noqa: E402
from model_bench import BenchError, bit_weights, expand, figures  # noqa: E402


def thresholds(weights, offset=1.3e-3):
    """Thresholds of an ideal DAC with the given bit weights, code 32 at offset."""
    def at(code):
        return offset + sum(((code >> bit) & 1) * weight for bit, weight in enumerate(weights)) - weights[5]
    return {code: at(code) for code in (32, 33, 34, 36, 40, 48, 31, 0, 63)}


def test_weights_known_answer():
    weights = [0.93e-3, 1.87e-3, 3.75e-3, 7.48e-3, 14.95e-3, 30.2e-3]
    assert bit_weights(thresholds(weights)) == pytest.approx(weights, abs=1e-12)


def test_weights_of_unequal_bits_keep_their_order():
    # bit 5 short by eight units, as in the planted trim fault
    weights = [1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 24e-3]
    found = bit_weights(thresholds(weights))
    assert found[5] == pytest.approx(24e-3)
    assert found[4] == pytest.approx(16e-3)


def test_weights_refuse_a_falling_threshold():
    weights = [1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 32e-3]
    swapped = {code: -value for code, value in thresholds(weights).items()}
    with pytest.raises(BenchError):
        bit_weights(swapped)


def test_figures_read_printed_lines():
    values = figures("threshold_mv_32 = -2.655\nnoise\ndc_gain = 7.26147\ncode = 37\n", "test")
    assert values == {"threshold_mv_32": -2.655, "dc_gain": 7.26147, "code": 37.0}


def test_figures_refuse_a_log_without_any():
    with pytest.raises(BenchError):
        figures("Error: no such vector\n", "test")


def test_need_refuses_a_missing_or_nan_figure():
    with pytest.raises(BenchError):
        model_bench.need({"a": 1.0}, ["a", "b"], "test")
    with pytest.raises(BenchError):
        model_bench.need({"a": float("nan")}, ["a"], "test")


def test_expand_inlines_project_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("rload out 0 1k\n.model x d_cosim sim_args=[\"$ROOT/a.vvp\"]\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include inner.inc\n.end\n")
    text = expand(deck)
    assert "rload out 0 1k" in text
    assert "$ROOT" not in text and str(model_bench.ROOT) in text


def test_expand_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include missing.inc\n.end\n")
    with pytest.raises(BenchError):
        expand(deck)


def test_overdrive_delays_known_answer():
    # four decisions a level, alternating, the levels 0.4 mV off centre; the delay falls
    # by 0.1 ns a decade of overdrive, and q rising is 20 ps slower than falling
    levels = np.repeat([20, 10, 5, 2, 1], 4) * 1e-3
    sides = np.tile([1, -1, 1, -1], 5)
    overdrive = sides * levels + 0.4e-3
    delays = (0.6 - 0.1 * np.log10(np.abs(overdrive) / 5e-3) + 0.02 * (sides > 0)) * 1e-9
    steps = np.repeat(np.arange(5), 4)
    found = model_bench.overdrive_delays(steps, overdrive, delays)
    assert found["delay_ns_5mv"] == pytest.approx(0.62, abs=2e-3)
    assert found["delay_ns_1mv"] == pytest.approx(0.6 + 0.1 * np.log10(5) + 0.02, abs=2e-3)
    assert found["delay_ns_20mv"] < found["delay_ns_5mv"] < found["delay_ns_1mv"]


def test_overdrive_delays_refuse_a_missing_side():
    levels = np.repeat([20, 10, 5, 2, 1], 4) * 1e-3
    with pytest.raises(BenchError):
        model_bench.overdrive_delays(np.repeat(np.arange(5), 4), levels, np.full(20, 0.6e-9))


def model_run(tmp_path, weights, draws):
    values = {"gain": 7.0, "offset": 3e-3, "half_shift": -0.475 * weights[0], "delay_ns": 0.6,
              "noise_rms": 0.0, "draws": draws, "unit_sigma": 0.0, "offset_span": 25e-3,
              "limit": 1.5e-3, "seed": 11}
    values.update({f"w{bit}": weight for bit, weight in enumerate(weights)})
    return model_bench.icarus(tmp_path / "model", values)


def test_model_counts_clocks_as_the_calibrate_bench(tmp_path):
    # rising edges of clk_cal after the release up to the one that raises done
    found = model_run(tmp_path, [0.94e-3 * 2 ** bit for bit in range(6)], 0)
    assert found["model_cal_clocks"] == 50
    assert found["model_code"] == 29


def test_yield_draws_keep_each_bit_weight(tmp_path):
    # Bit 5 of 24 units leaves 22.6 mV of reach below code 32, so offsets near +25 mV
    # stay out of reach. Draws rebuilt from the mean unit would reach 26.3 mV and pass.
    binary = model_run(tmp_path / "binary", [0.94e-3 * 2 ** bit for bit in range(6)], 200)
    short = model_run(tmp_path / "short", [0.94e-3 * 2 ** bit for bit in range(5)] + [24 * 0.94e-3], 200)
    assert binary["yield_pct"] == 100
    assert 85 < short["yield_pct"] < 99


def test_link_cosim_names_the_binary_in_lowercase(tmp_path):
    binary = tmp_path / "Build" / "Logic.vvp"
    binary.parent.mkdir()
    binary.write_text("#! vvp\n")
    run = tmp_path / "run"
    run.mkdir()
    text = model_bench.link_cosim(run, f'.model logic d_cosim simulation="ivlng" sim_args=["{binary}"]\n')
    assert text == '.model logic d_cosim simulation="ivlng" sim_args=["./cosim_0.vvp"]\n'
    assert (run / "cosim_0.vvp").resolve() == binary.resolve()


def test_link_cosim_refuses_a_missing_binary(tmp_path):
    with pytest.raises(BenchError):
        model_bench.link_cosim(tmp_path, 'sim_args=["/no/such/slicer_cal.vvp"]\n')


def test_link_cosim_links_each_binary_of_a_deck(tmp_path):
    product, settled = tmp_path / "slicer_cal.vvp", tmp_path / "slicer_cal_settled.vvp"
    product.write_text("#! vvp\n")
    settled.write_text("#! vvp\n")
    run = tmp_path / "run"
    run.mkdir()
    text = model_bench.link_cosim(run, f'.model a d_cosim sim_args=["{settled}"]\n'
                                       f'.model b d_cosim sim_args=["{product}"]\n')
    assert text == '.model a d_cosim sim_args=["./cosim_0.vvp"]\n.model b d_cosim sim_args=["./cosim_1.vvp"]\n'
    assert (run / "cosim_0.vvp").resolve() == settled.resolve()
    assert (run / "cosim_1.vvp").resolve() == product.resolve()


def test_calibrate_deck_runs_the_settled_logic(tmp_path, monkeypatch):
    # needs make cosim; the model bench's transistor run must wait one clock, as the
    # calibrate bench does, or its search would never start
    root = Path(__file__).resolve().parent.parent
    monkeypatch.setattr(model_bench, "ROOT", root)
    text = model_bench.link_cosim(tmp_path, expand(root / "benches" / "calibrate.sp"))
    assert text.count("sim_args=") == 1 and 'sim_args=["./cosim_0.vvp"]' in text
    assert (tmp_path / "cosim_0.vvp").resolve() == (root / "build" / "cosim" / "slicer_cal_settled.vvp").resolve()
