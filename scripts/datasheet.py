#!/usr/bin/env python3
"""Writes doc/datasheet.rst from the rows of the sign-off configuration and the figures of one run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "scripts/datasheet.py"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Command benches say nothing of their netlists, so their source is named here.
COMMAND_SOURCES = {
    "rtl": "RTL in Icarus",
    "flow": "routed layout (OpenROAD)",
    "mnc": "model",
}
FIGURE_SOURCES = {
    "tone_off.agree_db": "model against schematic",
    "tone_off.model_sndr_db": "model",
}

FIGURES = [
    ("img/spectrum_tt.png", "Output spectrum of the whole circuit at tt, DEM, ADC and correction DAC running, "
     "-1 dBFS tone in bin 17 of 128. The dashed line is the band edge at 0.42 fs."),
    ("img/wake_tt.png", "Differential output after PD release at tt, code 1086, one point a period (left), "
     "and its distance from the final level (right)."),
    ("dac_core.png", "The drawn current-source core, 377.7 um by 191.5 um."),
]
MODEL_FIGURES = [
    ("img/mnc_spectrum.png", "Output spectrum of the loop model at tt, -1 dBFS tone, MNC off and on."),
    ("img/mnc_convergence.png", "Tap 0 coefficients of the 27 switching blocks during the model's foreground "
     "calibration at tt."),
]

INTRODUCTION = """\
zinmnc is a 10-bit, 40 MS/s differential current-steering DAC macro in SKY130 for the
transmit path of a radio transceiver. Its 28 dual return-to-zero elements are driven by a
segmented tree DEM, so that each element's mismatch becomes a known pseudo-random sequence.
A 5x oversampling VCO-based ADC watches the loaded output, and the on-chip MNC engine
correlates what it sees with the DEM sequences and drives a quarter-LSB correction DAC,
which cancels the mismatch error of unit cells sized for a unit-current sigma near 3%.
Full scale is 1 mA per side into two 500 ohm loads, a 1 V peak-to-peak differential swing."""

DIAGRAM = """\
   D[9:0] --> MNC engine: sync, tree DEM, P-sample delay --> c[27:0] --> drivers --> 28 elements --+
                  |  s_k                                                                         |
                  +--> correction FIR --> x[5:0] --> correction DAC ---------------------------+--+--> OUTP, OUTN
                  ^                                                                            |     2 x 500 ohm
                  +-- decimator <-- phase decoders <-- ring sampler <-- 2 rings <-- V/I <------+
   CLK --> clock generator (PH0..PH4, CLK40)      IREF --> bias (VBN, VBNC, replica VH)"""

PINS = [
    ("VDDA, VDDDRV, VDDD, VSS", "supply", "Analog supply (array, bias, loads, V/I, rings), driver supply "
     "(drivers, clock generator, sampler) and logic supply, 1.62 to 1.98 V."),
    ("OUTP, OUTN", "output", "Loaded current outputs, 1 V p-p differential at full scale, common mode near "
     "VDDA - 0.28 V."),
    ("IREF", "input", "50 uA reference current into the bias diode, opened in power-down. The wake-up figures "
     "hold for a reference with no capacitance on this pin, and capacitance here lengthens the wake-up."),
    ("CLK", "input", "200 MHz CMOS master clock, which also samples the ADC."),
    ("CLK40", "output", "The 40 MHz sample clock for the data source."),
    ("D[9:0]", "input", "Offset-binary input code, sampled on CLK40."),
    ("RST_N", "input", "Asynchronous reset of the logic, released synchronously."),
    ("PD", "input", "Power-down of every analog block and internal clock. The logic keeps its coefficients."),
    ("DEM_EN", "input", "DEM on."),
    ("MNC_EN", "input", "Correction DAC and ADC on, driven by the correction FIR."),
    ("CAL_EN", "input", "Foreground calibration on a toggle between adjacent codes."),
    ("ADAPT_EN", "input", "Background adaptation on the live input."),
]


# Conditions of a row's figures that its limit and condition do not say.
ROW_NOTES = {
    "wake": "The wake figures are for a reference with no capacitance on the IREF pin. In power-down the "
            "pin's switch opens and the reference pulls the pin up, so capacitance there is charged and "
            "dumped into the bias at release, which lengthens the wake-up.",
    "pd_current": "The figure is for every element and correction bit low. The driver latches leak "
                  "according to the code they hold, so with bits high the current is higher.",
}


class DatasheetError(Exception):
    pass


def load_config(path):
    """Corners, rows, benches and cells of a sign-off configuration, the included file's first."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = load_config(ROOT / data["include"]) if "include" in data else {}
    for key in ("corner", "spec", "bench", "cell"):
        merged[key] = merged.get(key, []) + data.get(key, [])
    if "include" not in data and (not merged["corner"] or not merged["spec"]):
        raise DatasheetError(f"{path} holds no corners or no rows")
    return merged


def read_values(path):
    """Figures of one run as (row, corner, sample or None, value, unit, netlist)."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(rows[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields")
        name, where, value, unit, netlist = fields
        match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
        if not match:
            raise DatasheetError(f"{path}:{number}: cannot read where '{where}'")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: '{value}' is not finite")
        sample = int(match.group(2)) if match.group(2) else None
        values.append((name, match.group(1), sample, number_value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no figures")
    return values


def read_table(path):
    """Signoff's verdict of each row, by the row's description."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: not a table line: {line[:60]!r}")
        return [cell.strip() for cell in line[1:-1].split(" | ")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    verdicts = {}
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: expected {len(TABLE_HEADER)} cells in {line[:60]!r}")
        if not fields[7]:
            raise DatasheetError(f"{path}: no status in {line[:60]!r}")
        verdicts[fields[0]] = fields[7]
    return verdicts


def format_number(value):
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.3e}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{format_number(spec['min'])} to {format_number(spec['max'])}{unit}"
    elif "min" in spec:
        text = f"at least {format_number(spec['min'])}{unit}"
    elif "max" in spec:
        text = f"at most {format_number(spec['max'])}{unit}"
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return text + (" (stretch)" if spec.get("stretch") else "")


def worst(spec, found):
    """The figure to print for one row at one corner, the worst of its samples."""
    values = [value for _, value in found]
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if len(values) == 1 and found[0][0] is None:
        return f"{format_number(values[0])}{unit}"
    if "min" in spec and "max" in spec:
        text = f"{format_number(min(values))} to {format_number(max(values))}{unit}"
    elif "max" in spec:
        text = f"{format_number(max(values))}{unit}, worst"
    else:
        text = f"{format_number(min(values))}{unit}, worst"
    return f"{text} of {len(values)} samples"


def instances(path, seen=None):
    """Subcircuit names instantiated in a deck and in the files it includes."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return set()
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    names = set()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1:
            target = words[1].strip("'\"").replace("$ROOT", str(ROOT))
            names |= instances(path.parent / target, seen)
        elif words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1])
    return names


def sources(config):
    """For each bench, whether it simulates transistors and which extracted cells it holds."""
    extracted = {cell["name"] for cell in config["cell"] if cell.get("extracted")}
    found = {}
    for bench in config["bench"]:
        if "deck" in bench:
            found[bench["name"]] = (True, sorted(instances(ROOT / bench["deck"]) & extracted))
        elif bench.get("cell"):
            cells = bench["cell"]
            found[bench["name"]] = (True, sorted(set([cells] if isinstance(cells, str) else cells) & extracted))
        else:
            found[bench["name"]] = (False, [])
    return found


def source_text(figure, netlist, bench_source):
    bench = figure.split(".")[0]
    transistors, held = bench_source
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    if netlist == "configured":
        if bench in COMMAND_SOURCES:
            return COMMAND_SOURCES[bench]
        if not transistors:
            raise DatasheetError(f"no source is known for the command bench {bench}")
        netlist = "schematic"
    if netlist in ("extracted", "layout"):
        return "extracted layout"
    if netlist == "schematic":
        return f"schematic, extracted {', '.join(held)}" if held else "schematic"
    raise DatasheetError(f"figure {figure} comes from an unknown netlist '{netlist}'")


def performance(config, values, verdicts, run):
    """One table line a row: its limit, its figure at each corner, where the figures come from."""
    corners = [corner["name"] for corner in config["corner"]]
    held = sources(config)
    by_row = {}
    for name, corner, sample, value, unit, netlist in values:
        by_row.setdefault(name, []).append((corner, sample, value, netlist))
    known = {spec["name"] for spec in config["spec"]}
    unknown = sorted(set(by_row) - known)
    if unknown:
        raise DatasheetError(f"the run has figures for rows the configuration does not hold: {', '.join(unknown)}")

    lines = []
    for spec in config["spec"]:
        figure = spec["figure"]
        entries = by_row.get(spec["name"], [])
        strange = sorted({corner for corner, _, _, _ in entries} - set(corners))
        if strange:
            raise DatasheetError(f"row {spec['name']} has figures at unknown corners {', '.join(strange)}")
        netlists = {netlist for _, _, _, netlist in entries}
        if len(netlists) > 1:
            raise DatasheetError(f"row {spec['name']} has figures from several netlists")
        cells = []
        for corner in corners:
            found = [(sample, value) for where, sample, value, _ in entries if where == corner]
            if found:
                cells.append(worst(spec, found))
            elif corner in spec.get("corners", corners):
                cells.append("not run")
            else:
                cells.append("")
        if entries:
            source = source_text(figure, netlists.pop(), held.get(figure.split(".")[0], (False, [])))
            made_by = run
        else:
            source, made_by = "", ""
        line = [spec["name"], spec.get("about", ""), limit_text(spec)] + cells + [source, made_by]
        if verdicts is not None:
            line.append(verdicts.get(spec.get("about", ""), "not run"))
        lines.append(line)
    return lines


def list_table(header, rows, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out.extend(f"     - {cell}" if cell else "     -" for cell in row[1:])
    return out


def corner_rows(config):
    rows = []
    for corner in config["corner"]:
        rc = "nominal"
        if corner.get("res") or corner.get("cap"):
            rc = f"resistors {corner.get('res', 'nominal')}, capacitors {corner.get('cap', 'nominal')}"
        logic = corner.get("params", {}).get("vddd", corner["vdd"])
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{logic:g} V",
                     f"{corner['temp']:g} C", rc])
    return rows


def render(config, values, verdicts, run, plots_run, figures, run_notes=None):
    out = [f".. Generated by {GENERATOR} from the sign-off configuration and the figures of the runs it names. "
           "Do not edit it by hand.", "", "zinmnc datasheet", "================", "", INTRODUCTION, ""]

    out += ["Block diagram", "-------------", "", "::", ""]
    out += [f"   {line}" for line in DIAGRAM.splitlines()]
    out += [""]

    out += ["Pins", "----", ""]
    out += list_table(["Pin", "Direction", "Description"], [list(pin) for pin in PINS], [22, 10, 68])
    out += [""]

    out += ["Operating conditions", "--------------------", "",
            "The macro runs from a 200 MHz clock at 40 MS/s with IREF at 50 uA. Every row holds at the",
            "corners below unless it names fewer.", ""]
    out += list_table(["Corner", "Process", "VDDA, VDDDRV", "VDDD", "Temperature", "Resistors and capacitors"],
                      corner_rows(config), [12, 10, 14, 10, 14, 40])
    out += [""]

    out += ["Performance", "-----------", ""]
    corners = [corner["name"] for corner in config["corner"]]
    header = ["Row", "Condition", "Limit"] + corners + ["Source", "Run"]
    widths = [10, 28, 10] + [10] * len(corners) + [12, 10]
    if verdicts is None:
        out += ["This table was written without signoff's own table of the run, so no row is marked met or",
                "missed here.", ""]
    else:
        out += ["The status is signoff's verdict on the row over all its corners.", ""]
        header.append("Status")
        widths.append(10)
    out += ["A row that holds over mismatch samples shows the worst sample at each corner, and a blank",
            "corner is one that the row does not name.", ""]
    out += list_table(header, performance(config, values, verdicts, run), widths)
    out += [""]
    run_notes = run_notes or {}
    notes = [(spec["name"], text) for spec in config["spec"]
             for text in [ROW_NOTES.get(spec["name"]), run_notes.get(spec["name"])] if text]
    if notes:
        out += [f"* {name}: {text}" for name, text in notes]
        out += [""]

    out += ["Plots", "-----", "", f"The plots come from the {plots_run}.", ""]
    for image, caption in figures:
        out += [f".. figure:: {image}", "", f"   {caption}", ""]
    if not any(image.startswith("img/mnc") for image, _ in figures):
        out += ["The loop model's spectrum and convergence plots were not drawn for this run.", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(ROOT / "signoff" / "zinmnc.toml"))
    parser.add_argument("--values", required=True, help="signoff's values.csv of the run")
    parser.add_argument("--table", help="signoff's table.md of the same run, for each row's status")
    parser.add_argument("--run", required=True, help='the run that made the figures, for example "CI run of a08e9f5"')
    parser.add_argument("--plots-run", help="the run that made the plots, if not the same")
    parser.add_argument("--model", action="store_true", help="include the loop model's plots")
    parser.add_argument("--note", action="append", default=[], metavar="ROW=TEXT",
                        help="a note on the figures of this run for one row")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.rst"))
    args = parser.parse_args(argv)

    try:
        if not args.run.strip():
            raise DatasheetError("--run must name the run")
        config = load_config(args.config)
        values = read_values(args.values)
        verdicts = read_table(args.table) if args.table else None
        figures = FIGURES + (MODEL_FIGURES if args.model else [])
        out = Path(args.out)
        missing = [image for image, _ in figures if not (out.parent / image).is_file()]
        if missing:
            raise DatasheetError(f"no {', '.join(missing)} beside {out}")
        plots_run = (args.plots_run or args.run).strip()
        if not plots_run:
            raise DatasheetError("--plots-run must name the run")
        run_notes = {}
        for note in args.note:
            row, _, text = note.partition("=")
            if not text.strip() or row not in {spec["name"] for spec in config["spec"]}:
                raise DatasheetError(f"--note {note!r} names no row of the configuration or gives no text")
            run_notes[row] = text.strip()
        text = render(config, values, verdicts, args.run.strip(), plots_run, figures, run_notes)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
