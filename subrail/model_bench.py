# ============================================================================
# model_bench.py           real-number model against the transistors
# ============================================================================
"""Block runs at the corner give the model its parameters; the model gives SNDR and a density.

The transistor run of the whole modulator at +0.5 FS, with the code that the
block runs trimmed, runs beside the model.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import characterise, density, model, modulator_bench, spice

DC_FS = 0.5
# The transistor run carries one PD cycle from a settled state and counts
# from clock 190, 20 us after PD falls.
PD_TIMES = (12e-6, 17e-6)
STOP = 88e-6
SEED = 1
SEEDS = (1, 2, 3, 4)


def main():
    _, _, folder = spice.environment()

    # block runs, with the trim at 27 C
    # libngspice holds one circuit a process, so the block runs go first and
    # the transistor run then starts as a batch ngspice beside the model.
    figures = characterise.measure(folder / "blocks")

    # transistors, in the background
    transistor_folder = folder / "transistors"
    transistor_folder.mkdir(exist_ok=True)
    transistor_deck = modulator_bench.body(figures["code"], DC_FS, PD_TIMES, STOP)
    started = spice.start("modulator run for the model bench", transistor_deck, transistor_folder, "modulator")
    try:
        characterise.report(figures)
        settings = model.parameters(figures)
        sndr, single, peaks = tone_sndr(folder, settings, model.TONE_FS, "sndr")
        near_full, _, near_full_peaks = tone_sndr(folder, settings, model.NEAR_FULL_FS, "sndr_m1dbfs")

        # density over the transistors' window
        first = density.RELEASE_FIRST_CLOCK
        trace = model.run(folder / "density", dict(settings, DC_FS=DC_FS, SEED=SEED), first + density.CLOCKS)
        model_density = density.density(density.window(trace[:, 0], first))
        model_run = density.longest_run(density.window(trace[:, 0], first))
    except (model.ModelError, density.MeasureError) as error:
        started[0].kill()
        raise spice.SimulationError(str(error)) from error
    except BaseException:
        started[0].kill()
        raise

    try:
        spice.finish(started, minutes=40)
    except spice.SimulationError as error:
        modulator_bench.run_again("modulator run for the model bench", transistor_deck, transistor_folder, error)
    transistors = modulator_bench.figures(transistor_folder)
    print(f"sndr_db = {sndr:.4g}")
    for seed, value in zip(SEEDS, single):
        print(f"sndr_db_seed_{seed} = {value:.4g}")
    print(f"model_int1_peak_vfs = {peaks[0]:.4g}")
    print(f"model_int2_peak_vfs = {peaks[1]:.4g}")
    print(f"sndr_m1dbfs_db = {near_full:.4g}")
    print(f"model_m1dbfs_int1_peak_vfs = {near_full_peaks[0]:.4g}")
    print(f"model_m1dbfs_int2_peak_vfs = {near_full_peaks[1]:.4g}")
    print(f"model_longest_run = {model_run}")
    print(f"model_density = {model_density:.6g}")
    print(f"transistor_density = {transistors['density']:.6g}")
    print(f"density_error = {model_density - transistors['density']:.6g}")
    print(f"transistor_density_first_half = {transistors['density_first_half']:.6g}")
    print(f"transistor_density_second_half = {transistors['density_second_half']:.6g}")
    print(f"transistor_int1_peak_vfs = {transistors['int1_peak_vfs']:.4g}")
    print(f"transistor_int2_peak_vfs = {transistors['int2_peak_vfs']:.4g}")
    print(f"pd_release_settle_us = {transistors['pd_release_settle_us']:.4g}")


def tone_sndr(folder, settings, level, name):
    """SNDR at 5 kHz and the given level in full scale, pooled over SEEDS.

    Returns the pooled SNDR, each seed's own, and both integrators' peaks in
    full scale over every seed's counted record.
    """
    tone = dict(settings, TONE_FS=level, TONE_HZ=model.TONE_HZ)
    jobs = [(Path(folder) / f"{name}_{seed}", dict(tone, SEED=seed), model.SETTLE + model.POINTS)
            for seed in SEEDS]
    with ThreadPoolExecutor(len(SEEDS)) as pool:
        traces = list(pool.map(lambda job: model.run(*job), jobs))
    counted = [trace[model.SETTLE:] for trace in traces]
    pooled = model.pooled_sndr_db([model.bipolar(trace[:, 0]) for trace in counted])
    single = [model.sndr_db(model.bipolar(trace[:, 0])) for trace in counted]
    peaks = numpy.max([numpy.max(numpy.abs(trace[:, 1:]), axis=0) for trace in counted], axis=0)
    return pooled, single, peaks / density.FULL_SCALE


if __name__ == "__main__":
    spice.command(main, "model")
