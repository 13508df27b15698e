"""Replay comparison tests"""
import os

import numpy as np
import pytest

from natdsm import loop, model, params, replay
from natdsm.measure import MeasurementError
from natdsm.model import ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases")
TYPICAL = os.path.join(CASES, "model_typical.txt")

RNG = np.random.default_rng(7)
WAVE = 0.1 * np.sin(np.arange(512) / 9.0) + 0.01 * RNG.standard_normal(512)


# Differences with known answers

def test_record_against_itself_is_zero():
    assert replay.difference_pct(WAVE, WAVE.copy()) == 0.0


def test_record_scaled_by_five_percent_both_orders():
    assert replay.difference_pct(1.05 * WAVE, WAVE) == pytest.approx(5.0, rel=1e-9)
    assert replay.difference_pct(WAVE, 1.05 * WAVE) == pytest.approx(100 * 0.05 / 1.05, rel=1e-9)


@pytest.mark.parametrize("modelled, transistor", [
    (None, WAVE),
    (WAVE, None),
    (WAVE[:replay.SHORTEST - 1], WAVE[:replay.SHORTEST - 1]),
    (WAVE[:-1], WAVE),
    (WAVE, WAVE[:-1]),
    (np.array([]), np.array([])),
])
def test_missing_or_short_record_fails(modelled, transistor):
    with pytest.raises(MeasurementError):
        replay.difference_pct(modelled, transistor)


def test_zero_or_unfinite_record_fails():
    with pytest.raises(MeasurementError, match="zero"):
        replay.difference_pct(WAVE, np.zeros_like(WAVE))
    broken = WAVE.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        replay.difference_pct(broken, WAVE)


# Sampling a transistor record

def clocked(count, step=1e-9, supply=1.8):
    """A clock low for the first half period, a bit that toggles halfway through each clock high, and ramps"""
    period = loop.PERIOD
    time = np.arange(0.0, (count + 0.9) * period, step)
    clock = np.where((time % period) >= period / 2, supply, 0.0)
    bit = supply * ((np.floor(time / period - 0.75) % 2) == 0) * (time >= 0.75 * period)
    return time, clock, bit, time * 1e3, -time * 2e3


def test_sampled_known_record():
    time, clock, bit, x1, x2 = clocked(100)
    bits, first, second = replay.sampled(time, clock, bit, x1, x2, 1.8)
    rising = (np.arange(bits.size) + 0.5) * loop.PERIOD
    assert bits.size == 100
    assert list(bits[:4]) == [1, 0, 1, 0]
    assert first == pytest.approx(rising * 1e3, abs=2e-6)
    assert second == pytest.approx(-rising * 2e3, abs=4e-6)


def test_sampled_short_record_fails():
    time, clock, bit, x1, x2 = clocked(replay.SHORTEST - 2)
    with pytest.raises(MeasurementError):
        replay.sampled(time, clock, bit, x1, x2, 1.8)


def test_replay_file_refuses_bad_bits(tmp_path):
    with pytest.raises(MeasurementError):
        replay.write(str(tmp_path / "r.txt"), np.array([0, 2, 1]), np.zeros(3), np.zeros(3))
    with pytest.raises(MeasurementError):
        replay.write(str(tmp_path / "r.txt"), np.array([0, 1, 1]), np.zeros(3), np.zeros(2))


# The model replaying its own record

@pytest.fixture(scope="module")
def own_record(tmp_path_factory):
    print("replay: make model, then a free sine record of the typical case", flush=True)
    model.build()
    folder = tmp_path_factory.mktemp("replay")
    record = model.run(TYPICAL, str(folder / "free.txt"), 2048, "sine", amplitude_v=0.45, frequency_hz=3e3,
                       phase_deg=0.0)
    path = replay.write(str(folder / "replay.txt"), record.bits, record.x1, record.x2)
    return folder, record, path


def replayed(folder, parameters, path):
    return model.run(parameters, str(folder / "replayed.txt"), 2048, "sine", replay=path, amplitude_v=0.45,
                     frequency_hz=3e3, phase_deg=0.0)


def test_model_replays_its_own_record(own_record):
    folder, record, path = own_record
    again = replayed(folder, TYPICAL, path)
    assert np.array_equal(again.bits, record.bits)
    assert replay.difference_pct(again.x1, record.x1) < 1e-6
    assert replay.difference_pct(again.x2, record.x2) < 1e-6


def test_replay_sees_a_five_percent_tau(own_record):
    folder, record, path = own_record
    values = params.read_parameters(TYPICAL)
    long_tau = model.variant(TYPICAL, str(folder / "long_tau.txt"), "tau 5% long",
                             tau_in_s=1.05 * values["tau_in_s"], tau_dac_s=1.05 * values["tau_dac_s"])
    again = replayed(folder, long_tau, path)
    print(f"replay: x1 {replay.difference_pct(again.x1, record.x1):.2f}% with tau 5% long", flush=True)
    assert np.array_equal(again.bits, record.bits)
    assert replay.difference_pct(again.x1, record.x1) > 3.0


@pytest.mark.parametrize("rows", [["1 0.1 0.2"] * 10, ["1 0.1"] * 3000, ["2 0.1 0.2"] * 3000, ["1 0.1 x"] * 3000,
                                  ["1.5 0.1 0.2"] * 3000, ["1 0.1 0.2 0.3"] * 3000])
def test_short_or_garbled_replay_file_fails(own_record, rows):
    folder, record, path = own_record
    broken = folder / "broken.txt"
    broken.write_text("\n".join(rows) + "\n")
    with pytest.raises(ModelError):
        replayed(folder, TYPICAL, str(broken))


def test_missing_replay_file_fails(own_record):
    folder, record, path = own_record
    with pytest.raises(ModelError, match="no replay file"):
        replayed(folder, TYPICAL, str(folder / "absent.txt"))
