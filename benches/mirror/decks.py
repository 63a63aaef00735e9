"""Writes the mirror block's testbenches, every mirror cell in one deck, from the cell table and the sizes file."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells" / "mir_block"))

import mir_cells  # noqa: E402
from rotip import sizes  # noqa: E402

GENERATOR = "benches/mirror/decks.py"
HOLD_V = 1.65
STEP_V = 0.02
COMPLIANCE_DROP = 0.01
GUESS_V = {"gate": 1.5, "drain": 0.85, "vc_n": 2.0, "vc_p": 2.15}


def currents(size_path):
    return {kind: mir_cells.read_sizes(size_path, kind).current_ua for kind in mir_cells.DEVICES}


def instance(cell, current_ua):
    """Sources, hold and instance of one mirror; its output current is i_CELL, positive into the mirror's OUT."""
    name = cell.name
    lines = [f"* {name}, {cell.title}"]
    if cell.kind == "n":
        lines += [f"iin_{name} vdd in_{name} dc {current_ua:g}u",
                  f"vout_{name} out_{name} hold_n dc 0 ac 1"]
        if cell.cascoded:
            lines.append(f"ibias_{name} vdd vc_{name} dc {current_ua:g}u")
    else:
        lines += [f"iin_{name} in_{name} 0 dc {current_ua:g}u",
                  f"vout_{name} hold_p out_{name} dc 0 ac 1"]
        if cell.cascoded:
            lines.append(f"ibias_{name} vc_{name} 0 dc {current_ua:g}u")
    nets = {"IN": f"in_{name}", "OUT": f"out_{name}", "VC": f"vc_{name}", "DIN": f"din_{name}",
            "DOUT": f"dout_{name}", "VDD": "vdd", "VSS": "0"}
    lines.append(f"x{name} {' '.join(nets[port] for port in cell.ports)} {name}")
    return lines


def output_current(cell):
    # an NMOS output sinks current through the hold source from its plus side, a PMOS output drives it in at minus
    return f"-i(vout_{cell.name})"


def header(title, what):
    return [title, f"* written by {GENERATOR} --write; {what}", "",
            "vsupply vdd 0 dc {vdd}",
            f"* NMOS outputs {HOLD_V:g} V above VSS, PMOS outputs {HOLD_V:g} V below VDD",
            f"vhold hold_n 0 dc {{{HOLD_V:g} + 0}}",
            "ehold vdd hold_p hold_n 0 1", ""]


def guesses():
    """.nodeset of the gates, cascode gates and cascode sources at their typical voltages."""
    found = []
    for cell in mir_cells.CELLS.values():
        nets = {"in": GUESS_V["gate"]}
        if cell.cascoded:
            nets.update({"vc": GUESS_V[f"vc_{cell.kind}"], "din": GUESS_V["drain"], "dout": GUESS_V["drain"]})
        for net, volts in nets.items():
            value = f"{volts:g}" if cell.kind == "n" else f"{{vdd - {volts:g}}}"
            found.append(f"+ v({net}_{cell.name})={value}")
    return found


def circuit(size_path):
    amps = currents(size_path)
    lines = []
    for cell in mir_cells.CELLS.values():
        lines += instance(cell, amps[cell.kind]) + [""]
    # the solver releases these after its first solution; from zero it takes some 250 iterations, 2 s a run
    lines += ["* starting guesses, from the rail of each mirror's source", ".nodeset"] + guesses() + [""]
    return lines


def worst_lines(names, result):
    """Control lines that leave in result the value of greatest magnitude among the vectors names, the first of a tie."""
    lines = [f"let {result} = 0"]
    for name in names:
        lines += [f"if abs({name}) > abs({result})", f"  let {result} = {name}", "end"]
    return lines


def greatest_lines(names, result):
    """Control lines that leave in result the greatest of the vectors names, or 0 below every one."""
    lines = [f"let {result} = 0"]
    for name in names:
        lines += [f"if {name} > {result}", f"  let {result} = {name}", "end"]
    return lines


def ratio_deck(size_path):
    amps = currents(size_path)
    lines = header("mirror block: output over input current against the drawn ratio, and output resistance",
                   f"every output held {HOLD_V:g} V from its source rail")
    lines += circuit(size_path)
    lines += [".control", "set num_threads=1", "op"]
    for cell in mir_cells.CELLS.values():
        drawn = cell.ratio * amps[cell.kind] * 1e-6
        lines.append(f"let error_{cell.name} = 100 * ({output_current(cell)} / {drawn:.6g} - 1)")
    lines += worst_lines([f"error_{name}" for name in mir_cells.CELLS], "worst")
    lines.append('echo "ratio_error_pct = $&worst"')
    for cell in mir_cells.CELLS.values():
        lines.append(f'echo "ratio_error_{cell.name}_pct = $&error_{cell.name}"')
    for cell in mir_cells.CELLS.values():
        if cell.cascoded:
            # the drain of the mirror devices under the cascodes, from the source rail
            rail = "" if cell.kind == "n" else "v(vdd) - "
            lines += [f"let vds_{cell.name} = {rail}v(din_{cell.name})",
                      f'echo "vds_{cell.name}_v = $&vds_{cell.name}"']
    lines.append("")
    lines.append("* every output excited at once: each is held by its own source, and no output reaches another")
    lines.append("ac lin 1 1 1")
    for cell in mir_cells.CELLS.values():
        name = cell.name
        lines.append(f"let rout_{name} = 1e-6 / abs(real(i(vout_{name})))")
    for cell in mir_cells.CELLS.values():
        lines.append(f'echo "rout_{cell.name}_mohm = $&rout_{cell.name}"')
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def compliance_deck(size_path):
    lines = header("mirror block: least output voltage that keeps each output current within 1 % of its held value",
                   f"every output swept from 0 to {HOLD_V:g} V from its source rail")
    lines += circuit(size_path)
    lines += [".control", "set num_threads=1", f"dc vhold 0 {HOLD_V:g} {STEP_V:g}"]
    for cell in mir_cells.CELLS.values():
        name = cell.name
        lines += [f"let current_{name} = {output_current(cell)}",
                  f"let held_{name} = current_{name}[length(current_{name}) - 1]",
                  f"meas dc compliance_{name}_v when current_{name}={1 - COMPLIANCE_DROP:g}*held_{name} cross=last"]
    for group, cascoded in (("plain", False), ("cascoded", True)):
        lines += greatest_lines([f"compliance_{name}_v" for name, cell in mir_cells.CELLS.items()
                                 if cell.cascoded == cascoded], group)
    lines.append("")
    lines.append('echo "plain_v = $&plain"')
    lines.append('echo "cascoded_v = $&cascoded"')
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def decks(size_path=mir_cells.SIZES):
    return {Path("benches/mirror/mirror.sp"): ratio_deck(size_path),
            Path("benches/mirror/compliance.sp"): compliance_deck(size_path)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(mir_cells.SIZES))
    parser.add_argument("--write", action="store_true", help="write the decks; without it, list the stale ones")
    arguments = parser.parse_args(argv)
    try:
        found = decks(ROOT / arguments.sizes)
    except (sizes.SizesError, mir_cells.MirrorError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    stale = [path for path, text in found.items()
             if not (ROOT / path).is_file() or (ROOT / path).read_text() != text]
    if not arguments.write:
        for path in stale:
            print(f"{path} differs from what {GENERATOR} writes", file=sys.stderr)
        return 1 if stale else 0
    for path in stale:
        (ROOT / path).write_text(found[path])
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
