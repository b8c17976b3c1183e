import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import loop, loopbench, spectrum

PERIOD = 125e-9
SAMPLE_INSTANT = 55e-9
RESET_CYCLES = 4
SETTLE_CYCLES = 16
PHASE_DEG = 30.0


def bench_input(cycles, reset_cycles=RESET_CYCLES):
    """The loop bench's input, sampled at the fall of P1 of every cycle after reset."""
    instants = (reset_cycles + np.arange(cycles)) * PERIOD + SAMPLE_INSTANT
    return loopbench.AMPLITUDE * np.sin(2 * np.pi * loopbench.SIGNAL * instants + np.radians(PHASE_DEG))


def read_parameters(path):
    try:
        found = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    needed = ("a_fit", "b", "leak1", "leak2", "residue_gain", "residue_limit", "v1_limit", "v2_limit", "thresholds",
              "c2", "c3", "ktc1_variance", "ktc2_variance")
    missing = [k for k in needed if k not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return found


def cancelled_sndr(found, word, cycles, settle=SETTLE_CYCLES, noise_seed=None, spectra=None):
    params = loopbench.base_parameters(found)
    params = replace(params, a=loop.trimmed_gain(found["a_fit"], 0, word))
    x = bench_input(settle + cycles)
    terms = None
    if noise_seed is not None:
        if spectra is None:
            raise ValueError("noise needs the amplifiers' spectra")
        terms = loopbench.noise_terms(found, spectra)
    _, output = loopbench.run(params, x, terms, noise_seed or 0)
    return spectrum.sndr(output[-cycles:], cycles, loopbench.SAMPLE_RATE, loopbench.SIGNAL, spectrum.BAND)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model loop over the transistor loop bench's record")
    parser.add_argument("--params", required=True, help="params.json written by the model bench")
    parser.add_argument("--spectra", help="the amplifiers' noise spectra, by default noise_spectra.npz beside params")
    parser.add_argument("--cycles", type=int, default=128)
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--word", type=int, default=-2)
    parser.add_argument("--noise", choices=("on", "off"), default="off")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if not -8 <= args.word <= 7:
            raise ValueError(f"trim word {args.word} outside -8..7")
        found = read_parameters(args.params)
        spectra = None
        if args.noise == "on":
            spectra = loopbench.read_spectra(args.spectra or Path(args.params).with_name("noise_spectra.npz"))
        value = cancelled_sndr(found, args.word, args.cycles, args.settle,
                               args.seed if args.noise == "on" else None, spectra)
    except (ValueError, KeyError) as error:
        print(f"model.run: {error}", file=sys.stderr)
        return 1
    print(f"model_cancelled_sndr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
