#!/usr/bin/env python3
import argparse
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from moodsm import agreement, blocks, harmonics, measure, model, run, spectrum, timing, waves  # noqa: E402

SETTLE = 64
TONE_BIN, TONE_POINTS = 7, 4096      # 27.34 kHz at 16 MHz, coherent in the long record
LEVEL_DBFS = -3.0
SEEDS = 8                            # model runs with noise in the long record
# The short record is two runs side by side, the second with the tone inverted, so that it reads
# the tone half a period later: 1.54 periods after the fit's filter between them, for the wall
# time of one 640-cycle run.
HALF_RECORD = 576
SIGNS = (1, -1)

# the deck's select edges and solver, as the bench runs by default
SETTINGS = {"select": "", "options": "klu", "ceiling": "4n"}
# a tighter solver, to show that the default one has converged on the harmonics
TIGHT = {"options": "klu reltol=1e-4", "ceiling": "1n"}

DECK = """* moodsm harmonics bench: -3 dBFS at {frequency} Hz, {cycles} cycles
.include {header}
.include {netlist}
.include {modulator}
.include {rig}
.param u_dc=0 u_amp={{{amplitude}*fullscale}} u_freq={frequency}
{select}
* SOLVER
* KLU with ngspice's default charge tolerance and a 4 ns ceiling. The dc bench's 1 pC tolerance
* lets the steps grow past the settling of the DAC1 units' resistor segments after each edge, and
* the charge that an edge delivers is then read 1.2 to 2.5 times too large, which is the size of
* the harmonics measured here (doc/notes/sim-dac-edge-steps.md).
.option {options}

.control
set num_threads=1
version -s
save v(dout2) v(dout1) v(dout0)
tran 2n {stop} 0 {ceiling}
set wr_singlescale
set wr_vecnames
wrdata {name}.data v(dout2) v(dout1) v(dout0)
.endc
.end
"""


def transistor_deck(env, folder, frequency, cycles, name, sign=1, settings=None):
    fclk = float(env["fclk"])
    # the rotation logic's sources go beside the decks, for the digest of a recorded case
    for source in agreement.LOGIC:
        run.localise(source, folder)
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(
        header=env["header"], netlist=env["netlist"], modulator=run.localise("netlist/moodsm.spice", folder),
        rig=run.localise("benches/rig.spice", folder), amplitude=sign * 10 ** (LEVEL_DBFS / 20),
        frequency=frequency, cycles=cycles, stop=timing.edges(fclk, cycles + 1)[-1] + 0.25 / fclk, name=name,
        **(settings or SETTINGS)))
    return deck


def transistor_codes(env, folder, cycles, name):
    """The codes after settling that a finished deck wrote."""
    columns = waves.read_wrdata(folder / f"{name}.data", ["time", "v(dout2)", "v(dout1)", "v(dout0)"])
    instants = timing.code_instants(float(env["fclk"]), cycles)
    bits = [waves.logic_bits(waves.sample(columns["time"], columns[f"v(dout{bit})"], instants), float(env["vdd"]))
            for bit in (2, 1, 0)]
    return waves.codes_from_bits(*bits)[SETTLE:]


def run_decks(decks):
    """Runs the decks at once, one ngspice each; returns the CPU seconds that they took together."""
    before = model.children_cpu()
    with concurrent.futures.ThreadPoolExecutor(len(decks)) as pool:
        for done in [pool.submit(run.ngspice, deck, deck.with_suffix(".log")) for deck in decks]:
            done.result()
    return model.children_cpu() - before


def model_codes(env, parameters, folder, frequency, cycles, noise_vrms, seed, name, sign=1):
    fullscale = float(env["vrefp"]) - float(env["vrefn"])
    params = {"fclk": float(env["fclk"]), "cycles": model.RESET_CYCLES + cycles, "seed": seed, "rotate": 1,
              "vfs": fullscale, "u_dc": 0.0, "u_amp": sign * fullscale * 10 ** (LEVEL_DBFS / 20),
              "u_freq": frequency, "band": blocks.BAND, **parameters, "noise_vrms": noise_vrms}
    record, _ = model.run(params, folder, name)
    return record.codes[model.RESET_CYCLES + SETTLE:]


def print_fit(prefix, fit):
    for order, level in enumerate(fit.dbc, 2):
        print(f"{prefix}hd{order}_dbc = {level:.2f}")
    print(f"{prefix}hd_dbc = {max(fit.dbc[:2]):.2f}")
    print(f"{prefix}sndr_fit_db = {fit.sndr_db:.2f}")


def short_record(env, parameters, folder, frequency, settings):
    """HD2 to HD5 by a fit to two half records, the tone plain and inverted, and the loop's noise
    shaping far above the band, for the transistors and the noiseless model on the same stimulus."""
    fclk = float(env["fclk"])
    cycles = SETTLE + HALF_RECORD
    names = [f"half_{'plain' if sign > 0 else 'inverted'}" for sign in SIGNS]
    cpu = run_decks([transistor_deck(env, folder, frequency, cycles, name, sign, settings)
                     for name, sign in zip(names, SIGNS)])
    starts = [0.0 if sign > 0 else fclk / frequency / 2 for sign in SIGNS]
    measured, modelled = [], []
    for name, sign, start in zip(names, SIGNS, starts):
        codes = transistor_codes(env, folder, cycles, name)
        (folder / f"transistor_{name}.txt").write_text("".join(f"{code}\n" for code in codes))
        measured.append(harmonics.Segment(measure.code_to_fs(codes), start))
        ideal = model_codes(env, parameters, folder, frequency, cycles, 0.0, 1, f"model_{name}", sign)
        modelled.append(harmonics.Segment(measure.code_to_fs(ideal), start))

    result = harmonics.compare(measured, modelled, frequency, fclk, blocks.BAND)
    for prefix, fit, bands in zip(("", "model_"), result.fits, result.bands):
        print_fit(prefix, fit)
        print(f"{prefix}noise_1_4mhz_db = {bands[0]:.2f}")
        print(f"{prefix}noise_4_8mhz_db = {bands[1]:.2f}")
    print(f"harmonic_gap_dbc = {result.harmonic_gap_dbc:.2f}")
    print(f"ntf_gap_db = {result.ntf_gap_db:.2f}")
    print(f"amplitude_fs = {result.fits[0].amplitude:.5f}")
    return cpu


def long_record(env, parameters, folder, frequency, record, settings):
    """SNDR, SFDR and HD2 to HD5 from a coherent record's spectrum, for the transistors, the
    noiseless model and the model with its noise over several seeds."""
    tone = spectrum.Tone(TONE_BIN * record // TONE_POINTS, record, float(env["fclk"]))
    deck = transistor_deck(env, folder, frequency, SETTLE + record, "long", settings=settings)
    cpu = run_decks([deck])
    codes = transistor_codes(env, folder, SETTLE + record, "long")
    streams = [("", codes), ("model_", model_codes(env, parameters, folder, frequency, SETTLE + record, 0.0, 1,
                                                   "model_long"))]
    for prefix, stream in streams:
        result = spectrum.analyse_codes(stream, tone, blocks.BAND)
        print(f"{prefix}sndr_db = {result.sndr_db:.2f}")
        print(f"{prefix}sfdr_dbc = {result.sfdr_dbc:.2f}")
        for order, level in enumerate(spectrum.harmonics_dbc(measure.code_to_fs(stream), tone), 2):
            print(f"{prefix}hd{order}_dbc = {level:.2f}")
    noisy = [spectrum.analyse_codes(model_codes(env, parameters, folder, frequency, SETTLE + record,
                                                parameters["noise_vrms"], seed, f"model_noise_{seed}"),
                                    tone, blocks.BAND).sndr_db for seed in range(1, SEEDS + 1)]
    print(f"model_noise_sndr_min_db = {min(noisy):.2f}")
    print(f"model_noise_sndr_max_db = {max(noisy):.2f}")
    return cpu


def main():
    parser = argparse.ArgumentParser(description="Transistor and model sine at -3 dBFS near 27 kHz.")
    parser.add_argument("--record", type=int, help="one coherent record of this many cycles after 64 settling "
                        f"ones, a multiple of {TONE_POINTS}, read by its spectrum; without it, two half records "
                        f"of {HALF_RECORD} cycles read by a fit")
    parser.add_argument("--sel-rise", type=float, help="rise time of the logic's select bridges in seconds, against "
                        "their 0.1 ns fall, to delay the selects' rising edges")
    parser.add_argument("--tight", action="store_true", help="a 1 ns step ceiling and reltol 1e-4")
    args = parser.parse_args()
    settings = dict(SETTINGS)
    if args.sel_rise is not None:
        if not 0 < args.sel_rise < 1e-9:
            raise SystemExit("the select rise time must lie between 0 and 1 ns")
        settings["select"] = f"\n* SELECT EDGES\n* rising edges of the selects later than their falling ones\n.param sel_rise={args.sel_rise:g}\n"
    if args.tight:
        settings.update(TIGHT)
    env = run.environment("dir", "header", "netlist", "fclk", "vdd", "vrefp", "vrefn")
    folder = pathlib.Path(env["dir"])
    if args.record is not None and (args.record <= 0 or args.record % TONE_POINTS):
        raise SystemExit(f"the record must be a multiple of {TONE_POINTS} cycles")
    frequency = TONE_BIN * float(env["fclk"]) / TONE_POINTS

    parameters = blocks.measure(folder, env["header"], env["netlist"], env, noise=args.record is not None)
    blocks_cpu = model.children_cpu()
    for unit in range(blocks.UNITS):
        print(f"isi1_{unit}_c = {parameters[f'isi1_{unit}']:.4g}")
    print(f"isi2_c = {parameters['isi2']:.4g}")

    if args.record is not None:
        cpu = long_record(env, parameters, folder, frequency, args.record, settings)
    else:
        cpu = short_record(env, parameters, folder, frequency, settings)
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
