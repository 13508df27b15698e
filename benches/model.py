"""SNDR of the real-number model with the parameters of the corner"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench, decimate, decimator_sim, model, params, sensor  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]

    # Build the model and the decimator, then measure every block at the corner, which prints the
    # parameter file
    model.build()
    decimator_sim.build()
    params.measure(folder)
    noisy = os.path.join(folder, params.FILE)

    # The same file without the noise floor gives the SQNR
    quiet = model.variant(noisy, os.path.join(folder, "params_quiet.txt"), "noise floor removed",
                          noise_density_v_rthz=0.0)

    # Run both records at once
    period = params.read_parameters(noisy)["period_s"]
    print(f"model: {model.AMPLITUDE:g} V sine, {model.CYCLES} cycles in {model.RECORD} clocks "
          f"({model.CYCLES / (model.RECORD * period):.2f} Hz) after {model.SETTLE}, "
          f"source {model.SOURCE_OHM:g} ohm a side, seed {model.SEED}", flush=True)
    runs = {"noisy": noisy, "quiet": quiet}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(model.sine, path, os.path.join(folder, f"model_{name}.txt"))
                   for name, path in runs.items()}
        records = {name: future.result() for name, future in futures.items()}

    # Swing per side over the record, and the figures
    record = records["noisy"]
    print(f"x1_peak_v = {np.max(np.abs(record.x1[-model.RECORD:])) / 2:.4f}")
    print(f"x2_peak_v = {np.max(np.abs(record.x2[-model.RECORD:])) / 2:.4f}")
    print(f"sqnr_db = {model.sndr_db(records['quiet'].bits):.2f}")
    sndr = model.sndr_db(record.bits)
    print(f"sndr_db = {sndr:.2f}")

    # The same bitstream through the decimator's RTL
    words = decimator_sim.run(record.bits, folder, "model_noisy")
    words_sndr = model.sndr_db_words(words)
    print(f"model: {words.size} words from the decimator", flush=True)
    print(f"words_sndr_db = {words_sndr:.2f}")
    print(f"words_sndr_loss_db = {sndr - words_sndr:.3f}")

    # Read the sensor figures of the words, through the decimator's reference, which the decimator
    # bench holds equal to its RTL word for word
    print("model: sensor figures, noise at zero input", flush=True)
    bench.report(sensor.noise_run(noisy, folder, decimate.decimate), "sensor_")
    print(f"model: sensor figures, {sensor.LINEARITY_LEVELS} DC levels over half of full scale", flush=True)
    bench.report(sensor.linearity_run(noisy, folder, decimate.decimate), "sensor_")
    for level in sensor.TONE_LEVELS_DBFS:
        print(f"model: sensor figures, {level} dBFS sine", flush=True)
        figures = sensor.tone_run(noisy, folder, decimate.decimate, level)
        harmonics = [figures[f"hd{order}_dbc"] for order in sensor.HARMONICS]
        chosen = {"gain_db": figures["gain_db"], "hd2_dbc": figures["hd2_dbc"], "hd3_dbc": figures["hd3_dbc"],
                  "harmonic_worst_dbc": max(harmonics), "spur_dbc": figures["spur_dbc"],
                  "spur_hz": figures["spur_hz"], "sndr_db": figures["sndr_db"]}
        bench.report(chosen, f"tone{-level}_")


if __name__ == "__main__":
    main()
