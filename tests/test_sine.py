"""Sine bench tests: the model's side of the four records"""
import os

import numpy as np
import pytest

from natdsm import bench, loop, measure, model, params
from natdsm.measure import MeasurementError
from natdsm.model import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TYPICAL = os.path.join(CASES, "model_typical.txt")
IDEAL = os.path.join(CASES, "model_ideal.txt")

sine = bench.load("sine")


@pytest.fixture(scope="module", autouse=True)
def executable():
    print("sine: make model", flush=True)
    return model.build()


def ideal_records():
    """Bits of the ideal Python loop over the four records

    The deck's rising edge n comes at (n + 1/2) periods and the model holds each input for the
    period after it, so the input of clock n is the deck's sine at n + 1 periods. The 1 kOhm source
    in series with Rin = 200 kOhm scales the input by 200/201.
    """
    n = np.arange(sine.START_CLOCK - 1 + sine.CLOCKS)
    scale = 200e3 / 201e3
    records = []
    for phase in (0.0, 90.0, 180.0, 270.0):
        u = 0.45 * scale * np.sin(2 * np.pi * 1e3 * (n + 1) * loop.PERIOD + np.radians(phase))
        bits = loop.simulate(u, loop.TAU, loop.TAU, loop.RATIO, 0.05 * loop.PERIOD, loop.CLIP)[0][0]
        records.append(bits[sine.START_CLOCK - 1:])
    return records


def test_deck_and_model_share_the_stimulus(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    text = sine.deck(1, "out.txt")
    assert "Vsine sine 0 sin(0 0.225 1000 0 0 90.0)" in text
    assert "Rsourcep drivep inp 1000\n" in text and "Rsourcen driven inn 1000\n" in text
    assert (sine.AMPLITUDE, sine.FREQUENCY, sine.SOURCE_OHM) == (0.45, 1e3, 1000.0)
    assert sine.model_phase(90.0) == pytest.approx(90.140625)


def test_model_records_match_ideal_loop(tmp_path):
    records = sine.model_records(IDEAL, str(tmp_path))
    expected = ideal_records()
    assert [len(record) for record in records] == [sine.CLOCKS] * 4
    for index, (record, bits) in enumerate(zip(records, expected)):
        mismatches = np.nonzero(record != bits)[0]
        assert mismatches.size == 0, f"record {index}: first differing bit at clock {mismatches[0]}"
    sqndr = measure.sqndr_db(None, sine.SIGNAL_BIN, sine.BAND_BIN, records=records)
    print(f"sine: ideal model SQNDR {sqndr:.2f} dB over the four records", flush=True)
    assert sqndr == pytest.approx(82.59, abs=0.05)


def test_model_runs_without_its_noise_floor(tmp_path):
    # 10 uV/rtHz would hold the SNDR near 50 dB
    loud = model.variant(TYPICAL, str(tmp_path / "loud.txt"), "10 uV/rtHz", noise_density_v_rthz=10e-6)
    records = sine.model_records(loud, str(tmp_path))
    quiet = measure.sqndr_db(None, sine.SIGNAL_BIN, sine.BAND_BIN, records=records)
    assert params.read_parameters(str(tmp_path / "params_quiet.txt"))["noise_density_v_rthz"] == 0.0
    noisy = model.run(loud, str(tmp_path / "noisy.txt"), sine.START_CLOCK - 1 + sine.CLOCKS, "sine", seed=1,
                      source_ohm=1000.0, amplitude_v=0.45, frequency_hz=1e3, phase_deg=0.0)
    floor = measure.sqndr_db(noisy.bits[sine.START_CLOCK - 1:], sine.SIGNAL_BIN, sine.BAND_BIN)
    print(f"sine: model SQNDR {quiet:.2f} dB, {floor:.2f} dB with the noise floor", flush=True)
    assert quiet > 80
    assert floor < 60


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        sine.model_records(str(tmp_path / "none.txt"), str(tmp_path))
    with open(TYPICAL) as handle:
        lines = handle.read().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(line for line in lines if not line.startswith("tau2_s ")) + "\n")
    with pytest.raises(MeasurementError, match="tau2_s"):
        sine.model_records(str(tmp_path / "short.txt"), str(tmp_path))
    (tmp_path / "garbled.txt").write_text("\n".join("gain1 = 6730x" if line.startswith("gain1 ") else line
                                                    for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        sine.model_records(str(tmp_path / "garbled.txt"), str(tmp_path))


def test_other_clock_period_fails(tmp_path):
    slow = model.variant(TYPICAL, str(tmp_path / "slow.txt"), "2.5 MHz", period_s=400e-9)
    with pytest.raises(ModelError, match="period_s"):
        sine.model_records(slow, str(tmp_path))
