#!/usr/bin/env python3
"""The loop model on tone_off's own record: 17/128 fs at -1 dBFS, DEM and MNC off."""

import argparse
import subprocess
import sys
from pathlib import Path

from model_params import ParamError, load, write_flat
from spectrum import waveform_figures
from wavefile import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/zinmnc_model_tone"

# tone_off's record: 128 periods from 750 ns
RECORD_START = 750e-9
PERIODS = 128
FS = 40e6

# The model records its last 158 periods, from 152.5 ns, which holds tone_off's record.
PLAN = "segment tone_off 160 0 0 0 0 mid 158 0 0\n"


def run_model(model, params_path, folder):
    folder.mkdir(parents=True, exist_ok=True)
    write_flat(load(params_path), folder / "params.txt")
    (folder / "plan.txt").write_text(PLAN)
    model = Path(model).resolve()
    if not model.is_file():
        raise MeasureError(f"no model at {model} (make mnc builds it)")
    with open(folder / "model.log", "w") as log:
        status = subprocess.run([str(model), "+params=params.txt", "+plan=plan.txt", "+out=."],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "\n".join((folder / "model.log").read_text().splitlines()[-10:])
        raise MeasureError(f"the model failed (exit {status}):\n{tail}")
    return folder / "tone_off.vout.txt"


def figures(model, params_path, folder, start=RECORD_START):
    """Model SNDR and SFDR over tone_off's own record, from start."""
    vout = run_model(model, params_path, Path(folder))
    return waveform_figures(vout, start, FS, PERIODS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="block parameters of the corner (JSON)")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--model", default=str(MODEL))
    args = parser.parse_args(argv)
    try:
        sndr, sfdr = figures(args.model, args.params, args.folder)
        print(f"model_sndr_db = {sndr:.3f}")
        print(f"model_sfdr_db = {sfdr:.3f}")
    except (MeasureError, ParamError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
