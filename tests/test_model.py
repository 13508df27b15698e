"""Real-number model tests"""
import os

import numpy as np
import pytest

from natdsm import loop, measure, model, params
from natdsm.measure import MeasurementError
from natdsm.model import ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases")
TYPICAL = os.path.join(CASES, "model_typical.txt")
IDEAL = os.path.join(CASES, "model_ideal.txt")


@pytest.fixture(scope="module", autouse=True)
def executable():
    print("model: make model", flush=True)
    return model.build()


def lines_of(path):
    with open(path) as handle:
        return handle.read().splitlines()


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# Ideal case against the Python loop

def test_ideal_case_matches_python_loop(tmp_path):
    clocks, amplitude, frequency = 1500, 0.45, 5e3
    record = model.run(IDEAL, str(tmp_path / "ideal.txt"), clocks, "sine", source_ohm=0.0,
                       amplitude_v=amplitude, frequency_hz=frequency, phase_deg=0.0)
    u = amplitude * np.sin(2 * np.pi * frequency * np.arange(clocks) * loop.PERIOD)
    print(f"model: {clocks} clocks of the ideal case against the Python loop", flush=True)
    bits, peak1, peak2 = loop.simulate(u, loop.TAU, loop.TAU, loop.RATIO, 0.05 * loop.PERIOD, loop.CLIP)
    assert max(peak1[0], peak2[0]) < loop.CLIP
    mismatches = np.nonzero(record.bits != bits[0])[0]
    assert mismatches.size == 0, f"first differing bit at clock {mismatches[0]}"
    assert 0.35 < record.bits.mean() < 0.65


@pytest.mark.parametrize("phase", [90.0, 200.0])
def test_sine_phase_in_degrees_matches_python_loop(tmp_path, phase):
    clocks, amplitude, frequency = 1500, 0.45, 5e3
    record = model.run(IDEAL, str(tmp_path / "ideal.txt"), clocks, "sine", source_ohm=0.0,
                       amplitude_v=amplitude, frequency_hz=frequency, phase_deg=phase)
    u = amplitude * np.sin(2 * np.pi * frequency * np.arange(clocks) * loop.PERIOD + np.radians(phase))
    print(f"model: sine at {phase:.0f} degrees against the Python loop", flush=True)
    bits = loop.simulate(u, loop.TAU, loop.TAU, loop.RATIO, 0.05 * loop.PERIOD, loop.CLIP)[0][0]
    mismatches = np.nonzero(record.bits != bits)[0]
    assert mismatches.size == 0, f"first differing bit at clock {mismatches[0]}"

    # The same sine from phase 0 gives other bits, so the phase is not ignored
    other = model.run(IDEAL, str(tmp_path / "zero.txt"), clocks, "sine", source_ohm=0.0,
                      amplitude_v=amplitude, frequency_hz=frequency, phase_deg=0.0)
    assert np.count_nonzero(other.bits != bits) > 100


# Ones density at DC

@pytest.mark.parametrize("case, source_ohm, tolerance", [(IDEAL, 0.0, 0.0005), (TYPICAL, 1000.0, 0.004)])
@pytest.mark.parametrize("level", [0.45, -0.3, 0.0])
def test_ones_density_at_dc(tmp_path, case, source_ohm, tolerance, level):
    record = model.run(case, str(tmp_path / "dc.txt"), 8448, "dc", source_ohm=source_ohm, level_v=level)
    density = record.bits[256:].mean()
    print(f"model: {os.path.basename(case)} at {level:+.2f} V, ones density {density:.4f}", flush=True)
    assert density == pytest.approx((1 + level / 0.9) / 2, abs=tolerance)


def test_test_mode_counts(tmp_path):
    enable, negative = 10, 310
    record = model.run(TYPICAL, str(tmp_path / "test.txt"), 610, "test", test_en_clock=enable,
                       test_neg_clock=negative)
    positive = record.bits[enable + 34:enable + 34 + 256].sum()
    negative_count = record.bits[negative + 34:negative + 34 + 256].sum()
    print(f"model: test-mode counts {positive} and {negative_count}", flush=True)
    assert abs(positive - 160) <= 3
    assert abs(negative_count - 96) <= 3
    assert record.bits[:enable].mean() == pytest.approx(0.5, abs=0.11)


# Loop dynamics

def test_dead_second_integrator_turns_the_loop_first_order(tmp_path):
    quiet = model.variant(TYPICAL, str(tmp_path / "quiet.txt"), "no noise", noise_density_v_rthz=0.0)
    dead = model.variant(quiet, str(tmp_path / "dead.txt"), "tau2 x1e9",
                         tau2_s=params.read_parameters(quiet)["tau2_s"] * 1e9)
    good = model.sndr_db(model.sine(quiet, str(tmp_path / "good.txt")).bits)
    first_order = model.sndr_db(model.sine(dead, str(tmp_path / "first.txt")).bits)
    print(f"model: SQNR {good:.1f} dB, with x2 dead {first_order:.1f} dB", flush=True)
    assert good > 80
    assert first_order < good - 15


def test_noise_floor_sets_the_sndr(tmp_path):
    # 10 uV/rtHz over 252 bins of 39 Hz against a 0.45 V sine gives 50.1 dB, far above the quantization noise
    density = 10e-6
    noisy = model.variant(IDEAL, str(tmp_path / "noisy.txt"), "10 uV/rtHz", noise_density_v_rthz=density)
    bandwidth = (measure.band_bin(model.RECORD) - 4) * 2.56e6 / model.RECORD
    expected = 10 * np.log10((0.45 ** 2 / 2) / (density ** 2 * bandwidth))
    sndr = model.sndr_db(model.sine(noisy, str(tmp_path / "sine.txt")).bits)
    print(f"model: SNDR {sndr:.2f} dB with the noise floor, {expected:.2f} dB expected", flush=True)
    assert sndr == pytest.approx(expected, abs=0.6)


def test_seed_sets_the_noise(tmp_path):
    first = model.run(TYPICAL, str(tmp_path / "a.txt"), 2000, "dc", level_v=0.1, seed=1)
    again = model.run(TYPICAL, str(tmp_path / "b.txt"), 2000, "dc", level_v=0.1, seed=1)
    other = model.run(TYPICAL, str(tmp_path / "c.txt"), 2000, "dc", level_v=0.1, seed=2)
    assert np.array_equal(first.x1, again.x1)
    assert not np.array_equal(first.x1, other.x1)


# Parameter file and settings that must stop the model

@pytest.mark.parametrize("name", params.NAMES)
def test_missing_parameter_fails(tmp_path, name):
    lines = [line for line in lines_of(TYPICAL) if not line.startswith(name + " ")]
    assert len(lines) == len(lines_of(TYPICAL)) - 1
    with pytest.raises(ModelError, match=name):
        model.run(write(tmp_path / "params.txt", lines), str(tmp_path / "out.txt"), 10, "dc", level_v=0.0)


@pytest.mark.parametrize("value", ["1.2e-6x", "abc", "", "1,2e-6", "1.2e-6 3", "e5", "1.2e"])
def test_garbled_parameter_fails(tmp_path, value):
    lines = [f"tau2_s = {value}" if line.startswith("tau2_s ") else line for line in lines_of(TYPICAL)]
    with pytest.raises(ModelError, match="tau2_s"):
        model.run(write(tmp_path / "params.txt", lines), str(tmp_path / "out.txt"), 10, "dc", level_v=0.0)


@pytest.mark.parametrize("extra", ["tau3_s = 1e-6", "tau2_s = 1.2e-6", "tau2_s 1.2e-6"])
def test_unknown_repeated_or_unparsed_line_fails(tmp_path, extra):
    with pytest.raises(ModelError):
        model.run(write(tmp_path / "params.txt", lines_of(TYPICAL) + [extra]), str(tmp_path / "out.txt"), 10,
                  "dc", level_v=0.0)


def test_non_physical_value_fails(tmp_path):
    lines = ["tau2_s = -1.2e-6" if line.startswith("tau2_s ") else line for line in lines_of(TYPICAL)]
    with pytest.raises(ModelError, match="positive"):
        model.run(write(tmp_path / "params.txt", lines), str(tmp_path / "out.txt"), 10, "dc", level_v=0.0)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot open"):
        model.run(str(tmp_path / "none.txt"), str(tmp_path / "out.txt"), 10, "dc", level_v=0.0)


@pytest.mark.parametrize("argument", ["+seed=", "+source_ohm=", "+clocks=", "+mode="])
def test_missing_or_garbled_setting_fails(tmp_path, argument):
    import subprocess
    out = tmp_path / "out.txt"
    command = [model.EXECUTABLE, f"+params={TYPICAL}", "+seed=1", "+source_ohm=1000", "+mode=dc",
               "+level_v=0", "+clocks=10", f"+out={out}"]
    dropped = [word for word in command if not word.startswith(argument)]
    garbled = [word + "x" if word.startswith(argument) else word for word in command]
    for variant in (dropped, garbled):
        result = subprocess.run(variant, capture_output=True, text=True)
        assert result.returncode != 0, " ".join(variant)


@pytest.mark.parametrize("argument", ["+phase_deg=", "+amplitude_v=", "+frequency_hz="])
def test_missing_or_garbled_sine_setting_fails(tmp_path, argument):
    import subprocess
    out = tmp_path / "out.txt"
    command = [model.EXECUTABLE, f"+params={TYPICAL}", "+seed=1", "+source_ohm=1000", "+mode=sine",
               "+amplitude_v=0.45", "+frequency_hz=1000", "+phase_deg=90", "+clocks=10", f"+out={out}"]
    assert subprocess.run(command, capture_output=True, text=True).returncode == 0
    dropped = [word for word in command if not word.startswith(argument)]
    garbled = [word + "x" if word.startswith(argument) else word for word in command]
    for variant in (dropped, garbled):
        result = subprocess.run(variant, capture_output=True, text=True)
        assert result.returncode != 0, " ".join(variant)
        assert argument.strip("+=") in result.stdout + result.stderr


# Output file

def test_short_or_garbled_output_fails(tmp_path):
    record = model.run(TYPICAL, str(tmp_path / "out.txt"), 20, "dc", level_v=0.0)
    assert record.bits.size == 20
    rows = lines_of(tmp_path / "out.txt")
    with pytest.raises(ModelError, match="19 of 20"):
        model.read(write(tmp_path / "short.txt", rows[:-1]), 20)
    with pytest.raises(ModelError):
        model.read(write(tmp_path / "garbled.txt", rows[:5] + ["1 0.1"] + rows[6:]), 20)
    with pytest.raises(ModelError):
        model.read(write(tmp_path / "bit.txt", rows[:5] + ["2 0.1 0.2"] + rows[6:]), 20)
    with pytest.raises(ModelError):
        model.read(write(tmp_path / "header.txt", rows[1:]), 19)
    with pytest.raises(ModelError):
        model.read(str(tmp_path / "none.txt"), 20)


# Record window and band of the model bench

def test_record_sndr_known_answer():
    rng = np.random.default_rng(7)
    n = np.arange(model.RECORD + model.SETTLE)
    amplitude, sigma = 0.5, 0.002
    levels = amplitude * np.sin(2 * np.pi * model.CYCLES * n / model.RECORD + 0.3) + sigma * rng.standard_normal(n.size)

    # Spoil the settling clocks, which the window must leave out
    levels[:model.SETTLE] = 5.0
    band = measure.band_bin(model.RECORD)
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * (band - 4) / model.RECORD))
    assert model.sndr_db_levels(levels) == pytest.approx(expected, abs=0.4)


def test_record_band_ends_at_osr_128():
    n = np.arange(model.RECORD)
    sine = 0.5 * np.sin(2 * np.pi * model.CYCLES * n / model.RECORD)
    inside = sine + 0.005 * np.sin(2 * np.pi * 250 * n / model.RECORD)
    outside = sine + 0.005 * np.sin(2 * np.pi * 262 * n / model.RECORD)
    assert model.sndr_db_levels(inside) == pytest.approx(40.0, abs=0.1)
    assert model.sndr_db_levels(outside) > 100


def test_record_wrong_band_or_length_fails():
    n = np.arange(model.RECORD)
    sine = 0.5 * np.sin(2 * np.pi * model.CYCLES * n / model.RECORD)
    with pytest.raises(MeasurementError):
        model.sndr_db_levels(sine[:-1])
    with pytest.raises(MeasurementError):
        model.sndr_db_levels(sine, record=model.RECORD - 100)
    with pytest.raises(MeasurementError):
        model.sndr_db_levels(sine, cycles=300)
    with pytest.raises(MeasurementError):
        model.sndr_db(np.r_[np.ones(model.RECORD - 1), 2])
