"""The preamplifier's sizes searched for least area, and the front of least area against noise built and measured."""

import argparse
import importlib.util
import itertools
import math
import multiprocessing
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rotip import gmid, revision, rppd  # noqa: E402

loader = importlib.util.spec_from_file_location("preamp_sizing", ROOT / "cells/preamp/sizing.py")
sizing = importlib.util.module_from_spec(loader)
sys.modules["preamp_sizing"] = sizing
loader.loader.exec_module(sizing)

# the space searched: both tails take the same ratio, the other branches keep theirs of sizing.py;
# every length lies in the model range, the mirror's being one device of its stack of two
INPUT_WIDTHS = [400.0, 500.0, 600.0, 700.0, 750.0, 800.0]
INPUT_LENGTHS = [1.0, 2.0, 3.0]
MIRROR_GM_IDS = [2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 7.0]
MIRROR_LENGTHS = [4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]
SOURCE_LENGTHS = [2.0, 3.0, 4.0]
IBIAS_UAS = [3.0, 4.0, 5.0]
# odd tails are left out: the mirror primitive centres at most two odd branches in its two rows, and
# IBIAS and NB are odd already
TAIL_RATIOS = [2, 4, 6]
UNIT_OHMS = [1000.0, 2000.0, 4000.0]
CELLS = ["input_pairs", "feedback", "compensation", "nmos_load", "pmos_bias", "follower"]
AREA_LINE = re.compile(r"preamp: ([0-9.]+) x ([0-9.]+) um, ([0-9.]+) um2, ring included")


@dataclass
class Candidate:
    key: tuple
    design: object
    area: float
    noise_uv: float
    nef: float
    offset_mv: float
    sizes: str = ""


def build_design(luts, unit, *key):
    return sizing.size_point(luts, unit, *key)


def misses(luts, design):
    return sizing.point_misses(luts, design)


def offset_3sigma_mv(luts, design):
    """Three sigma of the input offset at tt, from the input devices and the mirror load."""
    return 3 * sizing.offset_split(luts, design)["total"] * 1e3


def space_of():
    """Every point searched, each a key of the five sizes and the three bias choices."""
    return list(itertools.product(INPUT_WIDTHS, INPUT_LENGTHS, MIRROR_GM_IDS, MIRROR_LENGTHS, SOURCE_LENGTHS,
                                  IBIAS_UAS, TAIL_RATIOS, UNIT_OHMS))


def judge(luts, units, key):
    """One point: ('kept', candidate), ('refused', misses) or ('dropped', why)."""
    try:
        with sizing.bias_point(*key[5:]):
            design = build_design(luts, units[key[7]], *key[:5])
            missed = misses(luts, design)
            if missed:
                return "refused", missed
            figures = {condition: sizing.budgets(luts, design, condition) for condition in sizing.CONDITIONS}
            noise = figures[sizing.BUDGET_CONDITION]["noise"]["total"] * 1e6
            return "kept", Candidate(key, design, sizing.area_estimate(design), noise,
                                     max(item["nef"] for item in figures.values()), offset_3sigma_mv(luts, design),
                                     sizing.sizes_text(design))
    except sizing.CompensationError as error:
        # a point that no Miller capacitor compensates misses a budget and is counted as refused
        return "refused", [str(error)]
    except (gmid.TableError, sizing.SizingError) as error:
        return "dropped", str(error)


# the tables and units that forked workers read; set before the pool starts
SHARED = {}


def judge_shared(key):
    return judge(SHARED["luts"], SHARED["units"], key)


def search(luts, units, space=None, jobs=1):
    """Every point of the space that holds every budget, and the count of those dropped and refused."""
    space = space if space is not None else space_of()
    if jobs > 1:
        SHARED.update(luts=luts, units=units)
        with multiprocessing.get_context("fork").Pool(jobs) as pool:
            results = pool.map(judge_shared, space, chunksize=64)
    else:
        results = [judge(luts, units, key) for key in space]
    kept, dropped, refused = [], [], 0
    for key, (verdict, found) in zip(space, results):
        if verdict == "kept":
            kept.append(found)
        elif verdict == "refused":
            refused += 1
        else:
            dropped.append((key, found))
    if space and len(dropped) == len(space):
        raise sizing.SizingError(f"search: all {len(space)} candidates are outside the tables ({dropped[0][1]})")
    return kept, dropped, refused


def least(candidates, measure=lambda item: item.area):
    """The candidate of least measure, the lower noise and then the key breaking a tie."""
    if not candidates:
        raise sizing.SizingError("no candidate holds every budget")
    return min(candidates, key=lambda item: (measure(item), item.noise_uv, item.key))


def front(candidates):
    """Candidates that no other beats in both area and noise at ss_hot, least area first."""
    chosen = []
    for item in sorted(candidates, key=lambda each: (each.area, each.noise_uv, each.key)):
        if not chosen or item.noise_uv < chosen[-1].noise_uv:
            chosen.append(item)
    return chosen


def built_area(candidate, folder):
    """Bounding box in um2 of the preamplifier built from the candidate's sizes in a folder of its own."""
    folder = Path(folder).resolve()
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    sizes = folder / "sizes.toml"
    sizes.write_text(candidate.sizes)
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    python = sys.executable
    scripts = {cell: str(ROOT / "cells" / cell / "layout.py") for cell in CELLS + ["preamp"]}
    steps = [[python, "-m", "rotip.devices", "--sizes", str(sizes)] + [scripts[cell] for cell in CELLS]]
    steps += [[python, scripts[cell], "--sizes", str(sizes), "--out", str(folder / "gds" / f"{cell}.gds")]
              for cell in CELLS]
    steps.append([python, scripts["preamp"], "--gds", str(folder / "gds"), "--out", str(folder / "gds" / "preamp.gds")])
    printed = ""
    for step in steps:
        result = run_step(step, folder, environment)
        if result.returncode != 0:
            said = (result.stderr or result.stdout or "").strip().splitlines()
            name = " ".join(step[1:3]) if step[1] == "-m" else step[1]
            raise sizing.SizingError(f"{name} failed for {candidate.key}: {said[-1] if said else 'no output'}")
        printed = result.stdout or ""
    return printed_area(printed, candidate.key)


def run_step(step, folder, environment):
    # run in the candidate's folder, so that its device cache under build/devices is its own
    return subprocess.run(step, cwd=folder, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def printed_area(printed, key):
    """The area of the line 'preamp: W x H um, A um2, ring included', which must agree with W x H."""
    lines = [line.strip() for line in printed.splitlines() if line.startswith("preamp:") and "um2" in line]
    if not lines:
        raise sizing.SizingError(f"the preamplifier's layout printed no area for {key}")
    found = AREA_LINE.fullmatch(lines[-1])
    if found is None:
        raise sizing.SizingError(f"the preamplifier's layout printed a garbled area line for {key}: {lines[-1]!r}")
    try:
        width, height, area = (float(value) for value in found.groups())
    except ValueError:
        raise sizing.SizingError(f"the preamplifier's layout printed a garbled area line for {key}: "
                                 f"{lines[-1]!r}") from None

    # the area is printed to 1 um2 and the sides to 0.01 um
    if not area > 0 or abs(width * height - area) > 0.5 + 0.005 * (width + height) + 1e-6:
        raise sizing.SizingError(f"the preamplifier's layout printed an area of {area:g} um2 for {key}, "
                                 f"which is not {width:g} x {height:g} um")
    return area


STRETCH = [("NEF at most 6", lambda item: item.nef <= 6.0, lambda item: item.nef),
           ("offset within 1 mV at three sigma", lambda item: item.offset_mv <= 1.0, lambda item: item.offset_mv)]


def reasons(dropped):
    """The points outside the tables counted by the first words of their error, numbers left out."""
    counts = {}
    for _, why in dropped:
        words = " ".join(word for word in why.split() if not any(char.isdigit() for char in word))
        counts[words] = counts.get(words, 0) + 1
    return counts


def incumbent(candidates, path):
    """The candidate at the point of the choice file, or None where the file is 'none' or the point misses."""
    if str(path) == "none":
        return None
    point = sizing.read_choice(path)
    for item in candidates:
        if all(math.isclose(value, chosen) for value, chosen in zip(item.key, point)):
            return item
    return None


def to_build(candidates, fewest, also=None):
    """The whole front, then the candidates of least estimated area off it until there are the fewest asked.

    The candidate also, the committed choice, is built too, so that the accepted sizes are measured against it.
    """
    chosen = front(candidates)
    if also is not None and all(also is not item for item in chosen):
        chosen.append(also)
    for item in sorted(candidates, key=lambda each: (each.area, each.noise_uv, each.key)):
        if len(chosen) >= fewest:
            break
        if all(item is not each for each in chosen):
            chosen.append(item)
    return chosen


def try_built_area(candidate, folder):
    """The built area, or the reason that the build failed, which is printed and not taken as an area."""
    try:
        return built_area(candidate, folder)
    except sizing.SizingError as error:
        return str(error)


def commit():
    try:
        return revision.commit(ROOT)
    except revision.RevisionError as error:
        raise sizing.SizingError(str(error)) from None


def table_lines(chosen, areas, run):
    """The built candidates as a list-table for the datasheet, least built area marked."""
    built = [index for index, area in enumerate(areas) if isinstance(area, float)]
    best = min(built, key=lambda index: (areas[index], chosen[index].noise_uv, chosen[index].key)) if built else None
    lines = [f".. generated by cells/preamp/search.py (make search) at commit {run}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", ""]
    heads = ["Candidate", "Sizes", "Built area (um2)", "Estimated area (um2)", "Noise at ss_hot (uVrms)",
             "Worst NEF", "Offset at 3 sigma (mV)"]
    lines += [f"   {'*' if number == 0 else ' '} - {head}" for number, head in enumerate(heads)]
    for index, (candidate, area) in enumerate(zip(chosen, areas)):
        name = f"{index}, least built area" if index == best else str(index)
        built_text = f"{area:.0f}" if isinstance(area, float) else "build failed"
        cells = [name, describe(candidate), built_text, f"{candidate.area:.0f}", f"{candidate.noise_uv:.3f}",
                 f"{candidate.nef:.2f}", f"{candidate.offset_mv:.3f}"]
        lines += [f"   {'*' if number == 0 else ' '} - {cell}" for number, cell in enumerate(cells)]
    return lines


def estimate_lines(kept, chosen):
    """The front of estimated area against noise, and the committed choice's place beside it."""
    lines = [f"front of least area against noise at {sizing.BUDGET_CONDITION}: {len(front(kept))} candidates",
             "front | sizes | estimate um2 | noise uVrms at ss_hot | worst NEF | offset mV at 3 sigma"]
    for index, item in enumerate(front(kept)):
        lines.append(f"front{index} | {describe(item)} | {item.area:.0f} | {item.noise_uv:.3f} | "
                     f"{item.nef:.2f} | {item.offset_mv:.3f}")
    if chosen is None:
        lines.append("choice: not among the candidates that hold every budget")
    else:
        lines.append(f"choice | {describe(chosen)} | {chosen.area:.0f} | {chosen.noise_uv:.3f} | "
                     f"{chosen.nef:.2f} | {chosen.offset_mv:.3f}")
    return lines


def describe(candidate):
    width, length, gm_id, mirror_length, source_length, ibias_ua, tail_ratio, unit_ohm = candidate.key
    mirror = candidate.design.devices["mirror"]
    return (f"input {width:g}/{length:g}, mirror {sizing.MIRROR_STACK} x {mirror.width:g}/{mirror_length:g} "
            f"at gm/ID {gm_id:g}, PMOS unit L {source_length:g}, IBIAS {ibias_ua:g} uA, tails {tail_ratio:g}, "
            f"Miller {candidate.design.miller_units} units, rppd unit {unit_ohm / 1e3:g} kohm")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--out", default="build/search")
    parser.add_argument("--built", type=int, default=5, help="the fewest candidates to build: the whole front, "
                                                              "and the next of least area where it is shorter")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--table", default=None, help="the datasheet table to write, such as doc/preamp_search.rst")
    parser.add_argument("--choice", default=str(ROOT / sizing.CHOICE), help="the committed point, built as well, "
                                                                          "or 'none'")
    parser.add_argument("--estimate", action="store_true", help="judge every point and print the front of "
                                                                "estimated area, building nothing")
    arguments = parser.parse_args(argv)
    if arguments.built < 1 or arguments.jobs < 1:
        print("error: --built and --jobs must be at least 1", file=sys.stderr)
        return 1
    if arguments.estimate and arguments.table:
        print("error: --table needs the built areas, which --estimate does not measure", file=sys.stderr)
        return 1
    try:
        run = commit() if arguments.table else None
        luts = sizing.load_tables(arguments.tables)
        units = {ohm: rppd.size_unit(ohm, sizing.RATIO_SIGMA) for ohm in UNIT_OHMS}
        kept, dropped, refused = search(luts, units, jobs=arguments.jobs)
        print(f"search: {len(kept)} candidates hold every budget, {refused} miss one, "
              f"{len(dropped)} cannot be sized (outside the model range, the tables or the sizing's rules)")
        for reason, count in sorted(reasons(dropped).items()):
            print(f"not sized: {count} candidates, as: {reason}")
        for words, passes, figure in STRETCH:
            meeting = [item for item in kept if passes(item)]
            if meeting:
                print(f"stretch {words}: {len(meeting)} candidates meet it, least estimated area "
                      f"{least(meeting).area:.0f} um2 ({describe(least(meeting))})")
            elif kept:
                best = least(kept, figure)
                print(f"stretch {words}: none of the {len(kept)} candidates meets it, the best is {figure(best):.2f} "
                      f"at {best.area:.0f} um2 estimated ({describe(best)})")
        if arguments.estimate:
            for line in estimate_lines(kept, incumbent(kept, arguments.choice)):
                print(line)
            return 0
        chosen = to_build(kept, arguments.built, incumbent(kept, arguments.choice))
        print(f"front of least area against noise at {sizing.BUDGET_CONDITION}: {len(front(kept))} candidates; "
              f"{len(chosen)} built")
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            areas = list(pool.map(lambda pair: try_built_area(pair[1], Path(arguments.out) / f"candidate{pair[0]}"),
                                  enumerate(chosen)))
    except (sizing.SizingError, gmid.TableError, rppd.RppdError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("candidate | sizes | built um2 | estimate um2 | noise uVrms at ss_hot | worst NEF | offset mV at 3 sigma")
    for index, (candidate, area) in enumerate(zip(chosen, areas)):
        built = f"{area:.0f}" if isinstance(area, float) else "build failed"
        print(f"candidate{index} | {describe(candidate)} | {built} | {candidate.area:.0f} | "
              f"{candidate.noise_uv:.3f} | {candidate.nef:.2f} | {candidate.offset_mv:.3f}")
    for index, area in enumerate(areas):
        if not isinstance(area, float):
            print(f"candidate{index}: {area}")
    built = [index for index, area in enumerate(areas) if isinstance(area, float)]
    if not built:
        print("error: no candidate was built", file=sys.stderr)
        return 1
    best = min(built, key=lambda index: (areas[index], chosen[index].noise_uv, chosen[index].key))
    print(f"least built area: candidate{best}, {areas[best]:.0f} um2, "
          f"sizes in {arguments.out}/candidate{best}/sizes.toml")
    if arguments.table:
        Path(arguments.table).write_text("\n".join(table_lines(chosen, areas, run)) + "\n")
        print(f"wrote {arguments.table}")
    print("its point for cells/preamp/choice.toml:")
    for name, value in zip(sizing.CHOICE_KEYS, chosen[best].key):
        print(f"{name} = {value!r}")
    return 1 if len(built) < len(chosen) else 0


if __name__ == "__main__":
    sys.exit(main())
