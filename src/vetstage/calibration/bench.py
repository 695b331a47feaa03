"""Conversions per second of the compiled loop, of a whole calibration run and of the Python reference."""

import time

import numpy as np

from vetstage.calibration import compiled, reference, run
from vetstage.calibration import converter as model

LOOP_CONVERSIONS = 1 << 16
LOOP_REPEATS = 64
RUN_CONVERSIONS = 16_000_000
REFERENCE_CONVERSIONS = 50_000


def measure():
    converter = model.Converter()
    generators = run.streams(1)
    sides, factor = model.draw_capacitors(converter, 1e-3, generators["capacitors"])
    stage = model.stage_from_sides(converter, sides, model.draw_offsets(converter, generators["offsets"]), factor)
    settings = run.Settings(mu=(2e-6,), conversions=(RUN_CONVERSIONS,), checkpoints=1)
    level, noise, pn, dither = run.draws(generators["calibration"], LOOP_CONVERSIONS, converter, settings, True)
    weights = np.full(converter.elements, converter.step)
    table, levels = model.loop_tables(converter, stage)
    arguments = (table, stage.steps, levels, stage.gain, converter.gain, converter.noise_sigma, converter.backend_step,
                 2 ** (converter.backend_bits - 1), level, noise, pn, dither)

    # compiled loop alone, on drawn conversions, after its compilation
    compiled.calibrate(weights, *arguments, 0, settings.block, 2e-6)
    started = time.perf_counter()
    for repeat in range(LOOP_REPEATS):
        compiled.calibrate(weights, *arguments, repeat * LOOP_CONVERSIONS, settings.block, 2e-6)
    loop = LOOP_REPEATS * LOOP_CONVERSIONS / (time.perf_counter() - started)

    # a whole calibration: draws, conversions and updates
    started = time.perf_counter()
    run.calibrate(converter, stage, settings, seed=1)
    whole = RUN_CONVERSIONS / (time.perf_counter() - started)

    # the reference, one conversion at a time in Python
    count = REFERENCE_CONVERSIONS
    started = time.perf_counter()
    reference.calibrate(converter, stage, level[:count], np.zeros(count), noise[:count], pn[:count], dither[:count],
                        np.full(converter.elements, converter.step), 2e-6, settings.block)
    python = count / (time.perf_counter() - started)
    return loop, whole, python


def main():
    loop, whole, python = measure()
    print(f"bench: calibration {whole / 1e6:.1f} M conversions/s in a whole run (draws and loop), "
          f"compiled loop {loop / 1e6:.1f} M/s, Python reference {python / 1e6:.3f} M/s, one thread")


if __name__ == "__main__":
    main()
