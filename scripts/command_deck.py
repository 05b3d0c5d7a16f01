#!/usr/bin/env python3
"""A bench deck made runnable inside a command bench, on signoff's header and cell netlist."""

import contextlib
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slots  # noqa: E402
from wavefile import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class DeckError(MeasureError):
    pass


# Lines after which ngspice goes on with results that are worth nothing, as signoff judges a
# plain deck's log.
FAILED = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small"
                    r"|no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file"
                    r"|^too (few|many) parameters for subcircuit|^warning from checkvalid|^warning: (upper|lower) limit"
                    r"|^warning : ic on non-existent node", re.IGNORECASE | re.MULTILINE)


def expand(path, root=ROOT, depth=0):
    """The deck's lines with every .include written out in place, relative to its own file or to $ROOT."""
    path = Path(path)
    if depth > 8:
        raise DeckError(f"{path}: includes nest too deep")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error.strerror}") from None
    result = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            if name.startswith("$ROOT/"):
                name = str(Path(root) / name[len("$ROOT/"):])
            result += expand(path.parent / name, root, depth + 1)
        else:
            result.append(line)
    return result


def logical_lines(lines):
    """Continuation lines joined to the line they continue."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subckt_names(lines):
    return {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}


def subcircuits(path, names):
    """The lines of the named subcircuits of a netlist, and an error for any it lacks."""
    wanted = {name.lower() for name in names}
    lines, keep = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() in wanted
        if keep:
            lines.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    missing = wanted - subckt_names(lines)
    if missing:
        raise DeckError(f"{path}: no subcircuit {', '.join(sorted(missing))}")
    return lines


def drop_subckts(lines, names):
    """lines without the subcircuits named, which signoff's netlist supplies."""
    kept, skip = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            skip = words[1].lower() in names
        if not skip:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            skip = False
    return kept


def without_supply_params(lines):
    """The header sets vdd and vddd for the corner, so the deck's own values go."""
    kept = []
    for line in lines:
        if line.lower().startswith(".param"):
            words = [word for word in line.split()[1:] if not re.match(r"vddd?=", word, re.IGNORECASE)]
            if not words:
                continue
            line = ".param " + " ".join(words)
        kept.append(line)
    return kept


def kit_cells(lines, defined):
    """Subcircuits of the kit's standard cells that the lines use and nothing defines."""
    wanted = set()
    for line in logical_lines(lines):
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1].lower().startswith("sky130_fd_sc_hd__"):
            wanted.add(words[-1].lower())
    wanted -= defined
    return subcircuits(KIT_CELLS, wanted) if wanted else []


def cosim_links(lines, folder, root):
    """d_cosim arguments under $ROOT point at a short link in the run folder, as signoff's own runs do."""
    result = []
    for line in lines:
        for number, target in enumerate(re.findall(r"\$ROOT(/[^\"\]\s]+)", line)):
            link = Path(folder) / f"cosim{number}_{Path(target).stem}"
            if link.is_symlink() or link.exists():
                link.unlink()
            source = Path(root) / target.lstrip("/")
            if not source.exists():
                raise DeckError(f"{source} is not built")
            link.symlink_to(source)
            line = line.replace(f"$ROOT{target}", f"./{link.name}")
        result.append(line)
    return result


def build(deck, header, netlist, folder, root):
    """Deck text for ngspice in folder: header, cells, the kit cells it uses and the deck's circuit."""
    lines = expand(deck, root)
    title, body = lines[0], lines[1:]
    try:
        cell_lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read {netlist}: {error.strerror}") from None
    cells = subckt_names(cell_lines)
    body = drop_subckts(without_supply_params(body), cells)
    body = cosim_links(body, folder, root)
    kit = kit_cells(body, cells | subckt_names(body))
    return "\n".join([title, f".include {header}", f".include {netlist}"] + kit + body) + "\n"


def run(deck_text, folder, name):
    """Runs ngspice on the deck in folder, and fails with the log's tail if it fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or FAILED.search(text):
        tail = "\n".join(text.splitlines()[-15:])
        raise DeckError(f"{name} run failed (exit {status}), {log}:\n{tail}")
    return text


def transient_seconds(text, where):
    """Transient CPU seconds from an ngspice log that ran rusage trantime."""
    found = re.findall(r"Transient analysis time\s*=\s*(\S+)", text)
    if not found:
        raise DeckError(f"{where} gives no transient analysis time")
    return float(found[-1])


def run_in_slot(deck, outputs, folder=None, name="run", priority=slots.DEFAULT, take=True):
    """Runs a bench deck in signoff's run folder, holding one slot of the pool.

    Returns the transient CPU seconds once the run has written every file in outputs. Outputs of
    an earlier run are removed first, so that a run which writes nothing cannot pass on them. A
    longer run asks for its slot with a higher priority. With take False the caller already
    holds the slot.
    """
    missing = [variable for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(variable)]
    if folder is None and not os.environ.get("SIGNOFF_DIR"):
        missing.append("SIGNOFF_DIR")
    if missing:
        raise DeckError(f"{', '.join(missing)} not set")
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    text = build(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, ROOT)
    with slots.slot(priority) if take else contextlib.nullcontext():
        log = run(text, folder, name)
    absent = [output for output in outputs if not (folder / output).is_file()]
    if absent:
        raise DeckError(f"the {name} run wrote no {', '.join(absent)} in {folder}")
    return transient_seconds(log, folder / f"{name}.log")
