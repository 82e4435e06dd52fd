# ============================================================================
# model_temperature.py     model SNDR of a trimmed part away from 27 C
# ============================================================================
"""Block runs at the row's temperature, with the code trimmed at 27 C, then the model alone."""

from . import characterise, model, model_bench, spice


def main():
    _, _, folder = spice.environment()
    figures = characterise.measure(folder / "blocks")
    characterise.report(figures)
    try:
        settings = model.parameters(figures)
        sndr, single, peaks = model_bench.tone_sndr(folder, settings, model.TONE_FS, "sndr")
    except model.ModelError as error:
        raise spice.SimulationError(str(error)) from error
    print(f"sndr_db = {sndr:.4g}")
    for seed, value in zip(model_bench.SEEDS, single):
        print(f"sndr_db_seed_{seed} = {value:.4g}")
    print(f"model_int1_peak_vfs = {peaks[0]:.4g}")
    print(f"model_int2_peak_vfs = {peaks[1]:.4g}")


if __name__ == "__main__":
    spice.command(main, "model_temperature")
