#!/usr/bin/env python3
"""The mnc bench: block runs at this corner and sample, then the loop model's calibration and sine runs."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import mnc_budget
from mnc_error import inband_error, read_record
from mnc_hc import convergence_ratio, impulse_response
from model_params import WEIGHTS, ParamError, load, write_flat
from spectrum import tone_figures
from wavefile import MeasureError, read_columns

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/zinmnc_model"
MODEL_S1 = ROOT / "build/model/zinmnc_model_s1"

# coherent records of 4096 periods, the band edge of the 128-period benches (bin 53 of 128)
FS = 40e6
POINTS = 40
RECORD = 4096
SIGNAL_BIN = 543
BAND_BIN = 53 * RECORD // 128
AMPLITUDE = 455.9
SETTLE = 96

# foreground: the engine's coarse step, then its fine gain for the rest
FOREGROUND = 45 * 65536
# h_c from a random x of +-24 steps with DEM off
PROBE = 24000
PROBE_AMPLITUDE = 24
HC_LAGS = 32

# background from zero coefficients at scaled-up gain, on a -40 dBFS sine
S1_PERIODS = 393216
S1_AMPLITUDE = 5.12

COEF_NOISE_LIMIT = 0.001


def segment(name, periods, dem, mnc, cal, adapt, source, record=0, probe=0, coef=0):
    return f"segment {name} {periods} {dem} {mnc} {cal} {adapt} {source} {record} {probe} {coef}"


def main_plan(foreground):
    return [
        segment("off", RECORD + SETTLE, 1, 0, 0, 0, "sine", record=RECORD),
        segment("foreground", foreground, 1, 1, 1, 0, "mid", coef=1),
        segment("on", RECORD + 2 * SETTLE, 1, 1, 0, 1, "sine", record=RECORD, coef=1),
        segment("probe", PROBE, 0, 1, 0, 0, "mid", probe=1),
    ]


S1_PLAN = [
    segment("background", S1_PERIODS, 1, 1, 0, 1, "small", coef=1),
    segment("s1", RECORD + SETTLE, 1, 1, 0, 0, "sine", record=RECORD),
]


def run_model(binary, folder, plan, plusargs):
    """Runs one plan and returns the model's summary: records, parameters and segment statistics."""
    if not binary.is_file():
        raise MeasureError(f"no model at {binary} (make mnc builds it)")
    (folder / "plan.txt").write_text("\n".join(plan) + "\n")
    log = folder / "model.log"
    with open(log, "w") as stream:
        status = subprocess.run([str(binary), "+params=params.txt", "+plan=plan.txt", "+out=.",
                                 f"+points={POINTS}"] + plusargs,
                                cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "\n".join(log.read_text().splitlines()[-10:])
        raise MeasureError(f"{binary.name} failed (exit {status}):\n{tail}")
    return read_summary(folder / "model.txt")


def read_summary(path):
    """Records, parameters and segment statistics from the model's model.txt."""
    summary = {"record": {}, "param": {}, "rstat": {}, "sk": {}, "xclip": {}, "end": False}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if not words or words[0] == "done":
                continue
            if words[0] == "record":
                summary["record"][words[1]] = float(words[2])
            elif words[0] == "param":
                summary["param"][words[1]] = int(words[2])
            elif words[0] == "rstat":
                mean, variance = float(words[3]), float(words[4])
                summary["rstat"][words[1]] = {"square": variance + mean ** 2, "absolute": float(words[5])}
            elif words[0] == "sk":
                fractions = np.array([float(word) for word in words[2:]])
                if len(fractions) != 27:
                    raise ValueError
                summary["sk"][words[1]] = fractions
            elif words[0] == "xclip":
                summary["xclip"][words[1]] = (int(words[2]), int(words[3]))
            elif words[0] == "end":
                summary["end"] = True
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()[:60]!r}") from None
    if not summary["end"]:
        raise MeasureError(f"{path} does not end")
    return summary


SINE_ARGS = [f"+sine_bin={SIGNAL_BIN}", f"+sine_periods={RECORD}", f"+sine_amplitude={AMPLITUDE}",
             f"+small_amplitude={S1_AMPLITUDE}"]


def product_gain(name):
    """A gain as the engine itself sets it, where a model build may set its own."""
    text = (ROOT / "rtl/mnc_engine.sv").read_text()
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not match:
        raise MeasureError(f"rtl/mnc_engine.sv sets no {name}")
    return int(match.group(1))


def record_figures(folder, name, start):
    vout, ideal = read_record(folder / f"{name}.vout.txt", folder / f"{name}.ideal.txt", start, FS, RECORD, POINTS)
    sndr, sfdr = tone_figures(vout, RECORD, SIGNAL_BIN, BAND_BIN)
    error = inband_error(vout, ideal, RECORD, SIGNAL_BIN, BAND_BIN, AMPLITUDE)
    return sndr, sfdr, error


def coefficients(path):
    data = read_columns(path, 3, exact=True)
    if len(data) != 27 * 9:
        raise MeasureError(f"{path}: expected 243 coefficients")
    return data[:, 2]


def block_parameters(folder):
    """The block runs of scripts/block_params.py at this corner and sample."""
    out = folder / "params.json"
    status = subprocess.run([sys.executable, str(ROOT / "scripts/block_params.py"), "--out", str(out)],
                            cwd=ROOT).returncode
    if status != 0:
        raise MeasureError(f"block runs failed (exit {status})")
    return out


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="block parameters (JSON) in place of the block runs")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--no-s1", action="store_true", help="leave out the scaled-up background run")
    parser.add_argument("--foreground", type=int, default=FOREGROUND, help="samples of foreground calibration")
    parser.add_argument("--model", default=str(MODEL))
    parser.add_argument("--model-s1", default=str(MODEL_S1))
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: give --folder or run under signoff")
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        params_path = Path(args.params).resolve() if args.params else block_parameters(folder)
        block_cpu = cpu_seconds()
        params = load(params_path)
        write_flat(params, folder / "params.txt")

        # foreground, background and the probe
        main_run = run_model(Path(args.model).resolve(), folder, main_plan(args.foreground),
                             SINE_ARGS + [f"+probe_amplitude={PROBE_AMPLITUDE}"])
        gains = main_run["param"]
        sndr_off, _, error_off = record_figures(folder, "off", main_run["record"]["off"])
        sndr_on, sfdr_on, error_on = record_figures(folder, "on", main_run["record"]["on"])
        probe = read_columns(folder / "probe.probe.txt", 3, exact=True)[2 * HC_LAGS:]
        response, before = impulse_response(probe[:, 1], probe[:, 2], HC_LAGS)
        q = gains["Q"]
        ratio = convergence_ratio(response, q, mnc_budget.TAPS)
        foreground = coefficients(folder / "foreground.coef.txt")

        print(f"sndr_off_db = {sndr_off:.3f}")
        print(f"sndr_on_db = {sndr_on:.3f}")
        print(f"sfdr_on_db = {sfdr_on:.3f}")
        print(f"error_off_d2 = {error_off:.5f}")
        print(f"error_on_d2 = {error_on:.5f}")
        if not error_on > 0:
            raise MeasureError("no error at all with MNC on")
        print(f"error_drop_db = {10 * math.log10(error_off / error_on):.3f}")
        print(f"r_ratio = {ratio:.4f}")
        print(f"hc_q = {response[q]:.4f}")
        print(f"hc_noise = {math.sqrt(np.mean(before ** 2)):.4f}")
        clipped, periods = main_run["xclip"]["on"]
        print(f"x_clipped = {clipped / periods:.3g}")
        print(f"coef_rms_steps = {math.sqrt(np.mean(foreground ** 2)):.4f}")

        # residual budget, second review S2
        fraction = mnc_budget.band_fraction(BAND_BIN, RECORD)
        codes = mnc_budget.sine_codes(AMPLITUDE, SIGNAL_BIN, RECORD)
        s_sine = main_run["sk"]["on"]
        # the correlators take r as the engine gives it, its DC included
        r_toggle = main_run["rstat"]["foreground"]["square"]
        charges = mnc_budget.pulse_charges(params["sources_a"], params["data_delay_s"], params["reset_delay_s"])
        sawtooth = mnc_budget.sawtooth_d2(charges, WEIGHTS, codes, SIGNAL_BIN, BAND_BIN)
        print(f"s2_quantisation_d2 = {mnc_budget.quantisation_d2(fraction):.5f}")
        print(f"s2_sawtooth_d2 = {sawtooth:.5f}")
        if response[q] > 0:
            run_noise = mnc_budget.coefficient_noise_d2(gains["CAL_SHIFT"], r_toggle, response[q], s_sine, fraction)
            final_noise = mnc_budget.coefficient_noise_d2(product_gain("CAL_SHIFT"), r_toggle, response[q], s_sine,
                                                          fraction)
            least = mnc_budget.least_shift(COEF_NOISE_LIMIT, r_toggle, response[q], s_sine, fraction)
            print(f"s2_coef_noise_run_d2 = {run_noise:.5f}")
            print(f"s2_coef_noise_final_d2 = {final_noise:.5f}")
            print(f"s2_least_cal_shift = {least}")
        else:
            print("mnc_bench: h_c[Q] is not positive, so the loop has no steady coefficient noise to state",
                  file=sys.stderr)
        print(f"s2_cancellable_d2 = {error_off - sawtooth:.5f}")

        # background, second review S1
        r_sine = main_run["rstat"]["on"]["absolute"]
        print(f"s1_rounding_noise_d2 = {mnc_budget.rounding_noise_d2(r_sine, s_sine, fraction):.5f}")
        if not args.no_s1:
            s1_folder = folder / "s1"
            s1_folder.mkdir(exist_ok=True)
            write_flat(params, s1_folder / "params.txt")
            s1_run = run_model(Path(args.model_s1).resolve(), s1_folder, S1_PLAN, SINE_ARGS)
            _, _, error_s1 = record_figures(s1_folder, "s1", s1_run["record"]["s1"])
            background = coefficients(s1_folder / "background.coef.txt")
            print(f"s1_adapt_shift = {s1_run['param']['ADAPT_SHIFT']}")
            print(f"s1_error_d2 = {error_s1:.5f}")
            print(f"s1_drop_db = {10 * math.log10(error_off / error_s1):.3f}")
            print(f"s1_coef_distance_steps = {math.sqrt(np.mean((background - foreground) ** 2)):.4f}")

        model_cpu = cpu_seconds() - block_cpu
        print(f"block_cpu_s = {block_cpu:.1f}")
        print(f"model_cpu_s = {model_cpu:.1f}")
    except (MeasureError, ParamError, KeyError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
