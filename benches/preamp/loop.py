"""Loop gain of the preamplifier, run by signoff as a command at each corner.

The divider tap FB is split from the gates that it drives, and an ac source
between the two injects the test signal, so the operating point does not move.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path(__file__).with_name("loop.sp")
FIGURES = ("loop_gain_10hz_db", "crossover_hz", "phase_margin_deg")
PMOS = ("sg13_hv_pmos", "sg13_lv_pmos")


class LoopError(RuntimeError):
    pass


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def broken(netlist_text):
    """The netlist with every gate on FB moved to fb_gate, which an ac source feeds from FB."""
    lines = joined(netlist_text)
    inside = False
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "preamp"
        elif words[0].lower() == ".ends" and inside:
            if not moved:
                raise LoopError("no gate on FB in subcircuit preamp")
            lines.insert(index, "vloop fb_gate fb dc 0 ac 1")
            return "\n".join(lines) + "\n"
        elif inside and words[0][0].lower() == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1].lower()
            if model == "input_pairs" and len(nodes) > 4 and nodes[3].lower() == "fb":
                words[4] = "fb_gate"
            elif model in PMOS and nodes[1].lower() == "fb":
                words[2] = "fb_gate"
            else:
                continue
            lines[index] = " ".join(words)
            moved += 1
    raise LoopError("no subcircuit preamp")


def figures_of(output):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
        if len(values) != 1:
            raise LoopError(f"no {name} in the ngspice output")
        found[name] = float(values[0])
    return found


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run this from signoff", file=sys.stderr)
        return 1
    try:
        (folder / "loop_cells.spice").write_text(broken(netlist.read_text()))
        title, body = DECK.read_text().split("\n", 1)
        (folder / "loop.sp").write_text(f"{title}\n.include {header}\n.include loop_cells.spice\n{body}")
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        (folder / "loop.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise LoopError(f"ngspice exited with {result.returncode}, see {folder / 'loop.log'}")
        found = figures_of(result.stdout + result.stderr)
    except (LoopError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
