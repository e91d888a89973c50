#!/usr/bin/env python3
import concurrent.futures
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from moodsm import blocks, measure, model, run, spectrum  # noqa: E402

POINTS = 65536
LONG_POINTS = 4 * POINTS      # thermometer comparison, where the DWA spur sits on the floor (R8)
SETTLE = 64
TARGET = 20e3
LEVEL_DBFS = -3.0
SEEDS = range(1, 11)          # the corner run's own mismatch samples
SAMPLE_WORKERS = 3            # samples run side by side, each in a process of its own


def stimulus(env, points, parameters, rotate, seed=None):
    fclk = float(env["fclk"])
    fullscale = float(env["vrefp"]) - float(env["vrefn"])
    tone = spectrum.coherent_tone(TARGET, fclk, points)
    if seed is None:
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    # the record's first sample is cycle SETTLE, so the tone starts there at phase 0
    return tone, {
        "fclk": fclk, "cycles": SETTLE + points, "seed": seed,
        "rotate": rotate, "vfs": fullscale, "u_dc": 0.0, "u_amp": fullscale * 10 ** (LEVEL_DBFS / 20),
        "u_freq": spectrum.frequency(tone), "band": blocks.BAND, **parameters,
    }


def spectrum_of(env, parameters, points, rotate, folder, name, seed=None):
    tone, params = stimulus(env, points, parameters, rotate, seed)
    record, cpu = model.run(params, folder, name)
    return spectrum.analyse_codes(record.codes[SETTLE:], tone, blocks.BAND), record, tone, cpu


def largest_harmonic(levels, tone, band=blocks.BAND):
    """The largest of the tone's harmonics that lie inside the band, in dBc."""
    band_bin = math.floor(band * tone.points / tone.fclk)
    count = (band_bin - spectrum.SIGNAL_HALF_WIDTH) // tone.bin
    if count < 2:
        raise ValueError(f"no harmonic of bin {tone.bin} lies inside the band")
    return max(spectrum.harmonics_dbc(levels, tone, count))


def worst(samples, name, pick):
    """The worst of one figure over the samples, where pick is min or max. A sample that lacks the
    figure, or holds NaN for it, is an error."""
    if not samples:
        raise ValueError("there are no samples to pick from")
    values = []
    for seed, figures in samples.items():
        value = figures.get(name)
        if value is None or math.isnan(value):
            raise ValueError(f"sample {seed} has no {name}")
        values.append(value)
    return pick(values)


def sample_run(env, folder):
    """One of signoff's mismatch samples: the rotated record and the long records of both orders."""
    parameters = blocks.measure(folder, env["header"], env["netlist"], env)
    blocks_cpu = model.children_cpu()

    rotated, record, _, cpu = spectrum_of(env, parameters, POINTS, 1, folder, "model_dwa")
    rotated_long, _, _, cpu_long = spectrum_of(env, parameters, LONG_POINTS, 1, folder, "model_dwa_long")
    fixed_long, _, _, cpu_fixed = spectrum_of(env, parameters, LONG_POINTS, 0, folder, "model_thermometer_long")

    print_nominal(env, parameters, rotated, record)
    print(f"sfdr_gain_db = {rotated_long.sfdr_dbc - fixed_long.sfdr_dbc:.2f}")
    print(f"sfdr_long_dbc = {rotated_long.sfdr_dbc:.2f}")
    print(f"sfdr_thermometer_dbc = {fixed_long.sfdr_dbc:.2f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"model_cpu_s = {cpu + cpu_long + cpu_fixed:.1f}")


def corner_run(env, folder):
    """A corner: the nominal block runs and rotated record, then the bench's own mismatch samples,
    each with the nominal parameters less those that the sample measures again."""
    parameters = blocks.measure(folder, env["header"], env["netlist"], env)
    blocks_cpu = model.children_cpu()
    rotated, record, _, model_cpu = spectrum_of(env, parameters, POINTS, 1, folder, "model_dwa")

    corner_header = pathlib.Path(env["header"]).read_text()
    samples, samples_cpu = {}, 0.0
    # Each worker process times its own children, so the CPU of one sample is not mixed with another's.
    with concurrent.futures.ProcessPoolExecutor(max_workers=SAMPLE_WORKERS) as pool:
        jobs = [pool.submit(corner_sample, env, parameters, corner_header, folder, seed) for seed in SEEDS]
        for job in jobs:
            seed, figures, blocks_cpu_sample, cpu = job.result()
            samples[seed] = figures
            samples_cpu += blocks_cpu_sample
            model_cpu += cpu

    print_nominal(env, parameters, rotated, record)
    print(f"sndr_samples_min_db = {worst(samples, 'sndr_db', min):.2f}")
    print(f"sfdr_samples_min_dbc = {worst(samples, 'sfdr_dbc', min):.2f}")
    print(f"hd_samples_max_dbc = {worst(samples, 'hd_max_dbc', max):.2f}")
    for seed, figures in samples.items():
        for name, value in figures.items():
            print(f"sample{seed}_{name} = {value:.2f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"samples_cpu_s = {samples_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")


def corner_sample(env, parameters, corner_header, folder, seed):
    """One of the corner run's own mismatch samples: the block runs that mismatch moves, then the
    rotated record with the corner's other parameters. Returns its figures and CPU."""
    sample_folder = folder / f"sample{seed}"
    sample_folder.mkdir(parents=True, exist_ok=True)
    header = sample_folder / "header.spice"
    header.write_text(blocks.sample_header(corner_header, seed))

    before = model.children_cpu()
    measured = blocks.sample_measure(sample_folder, header, env["netlist"], env)
    blocks_cpu = model.children_cpu() - before

    merged = blocks.merge_sample(parameters, measured)
    result, sample_record, tone, cpu = spectrum_of(env, merged, POINTS, 1, sample_folder, "model_dwa", seed)
    figures = {"sndr_db": result.sndr_db, "sfdr_dbc": result.sfdr_dbc,
               "hd_max_dbc": largest_harmonic(measure.code_to_fs(sample_record.codes[SETTLE:]), tone)}
    return seed, figures, blocks_cpu, cpu


def print_nominal(env, parameters, rotated, record):
    print(f"sndr_db = {rotated.sndr_db:.2f}")
    print(f"sfdr_dbc = {rotated.sfdr_dbc:.2f}")
    print(f"signal_dbfs = {rotated.signal_dbfs:.2f}")
    print(f"x2_peak_v = {abs(record.x2[SETTLE:]).max():.4f}")
    print(f"swing2_v = {parameters['swing2']:.4f}")
    print(f"k1 = {1 / (float(env['fclk']) * parameters['rin'] * parameters['c1']):.4f}")
    print(f"noise_uvrms = {parameters['noise_vrms'] * 1e6:.3f}")


def main():
    env = run.environment("dir", "header", "netlist", "fclk", "vdd", "vrefp", "vrefn")
    folder = pathlib.Path(env["dir"])
    if run.mismatch(env["header"]):
        sample_run(env, folder)
    else:
        corner_run(env, folder)


if __name__ == "__main__":
    main()
