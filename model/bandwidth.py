"""Jitter against loop bandwidth, by scaling the loop filter"""

import argparse
import dataclasses
import math
import sys

import numpy as np

from model import loop, noise
from model.parameters import ParameterError, Parameters

FILTER_SOURCE = "filter R1"
FACTORS = (1 / 1.5, 0.8, 1.0, 1.2, 1.4)


def scaled(params, factor):
    """The loop with R1 times factor and C1, C2 over factor squared.

    The crossover moves by factor, and the filter's zero and pole move with it, so only the
    sample-to-pulse delay changes the phase margin.
    """
    if not (math.isfinite(factor) and factor > 0):
        raise ParameterError(f"the filter factor must be a positive number, not {factor!r}")
    return dataclasses.replace(params, r1_ohm=params.r1_ohm * factor, c1_f=params.c1_f / factor ** 2,
                               c2_f=params.c2_f / factor ** 2)


def sources_of(params, temp_k):
    """The open-loop sources saved with params, with the filter resistor's taken again from its R1, C1 and C2."""
    saved = params.noise
    if not saved or "offset_hz" not in saved or "sides" not in saved:
        raise ParameterError("the parameters hold no noise spectra")
    offsets = np.asarray(saved["offset_hz"], float)
    sources = {}
    for name, side in saved["sides"].items():
        if name not in saved:
            raise ParameterError(f"the parameters name the source {name!r} but hold no spectrum for it")
        sources[name] = (side, np.asarray(saved[name], float))
    if FILTER_SOURCE not in sources:
        raise ParameterError(f"the parameters hold no {FILTER_SOURCE!r} source")
    vctrl_psd = noise.filter_resistor_vctrl_psd(params, offsets, temp_k)
    sources[FILTER_SOURCE] = (sources[FILTER_SOURCE][0],
                              noise.fm_phase_noise(offsets, 2 * math.pi * params.kvco_hz_per_v, vctrl_psd))
    return offsets, sources


def sweep(params, factors, temp_k):
    """Bandwidth (Hz), phase margin (degrees) and jitter (s) of the scaled loop at each factor."""
    rows = []
    for factor in factors:
        trial = scaled(params, factor)
        bandwidth, margin = loop.margins(trial)
        offsets, sources = sources_of(trial, temp_k)
        budget, _ = noise.jitter_budget(trial, offsets, sources)
        rows.append({"factor": factor, "r1_ohm": trial.r1_ohm, "c1_f": trial.c1_f, "c2_f": trial.c2_f,
                     "bandwidth_hz": bandwidth, "margin_deg": margin, "jitter_s": budget["total"],
                     "ring_s": budget["ring nodes"]})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter against bandwidth from a model bench's parameters.json")
    parser.add_argument("parameters", help="parameters.json of a model bench run")
    parser.add_argument("--temp", type=float, required=True, help="the run's temperature in C")
    parser.add_argument("--factors", type=float, nargs="+", default=FACTORS)
    args = parser.parse_args(argv)
    params = Parameters.load(args.parameters)
    print(f"bandwidth: {args.parameters}, corner {params.corner}, model estimate", file=sys.stderr)
    print("| R1 factor | R1 (kOhm) | C1 (pF) | C2 (pF) | bandwidth (MHz) | phase margin (deg) | jitter (ps) | ring nodes (ps) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in sweep(params, args.factors, args.temp + 273.15):
        print(f"| {row['factor']:.3g} | {row['r1_ohm'] / 1e3:.2f} | {row['c1_f'] * 1e12:.2f} | {row['c2_f'] * 1e12:.3f} "
              f"| {row['bandwidth_hz'] / 1e6:.2f} | {row['margin_deg']:.1f} | {row['jitter_s'] * 1e12:.2f} "
              f"| {row['ring_s'] * 1e12:.2f} |")


if __name__ == "__main__":
    try:
        main()
    except ParameterError as error:
        print(f"bandwidth: {error}", file=sys.stderr)
        sys.exit(1)
