"""Each block's shortest bench once at the crossings of the specification's ranges."""

import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from . import kit, ngspice
from .sim import BUILD

CONFIG = ngspice.ROOT / "tests/cases/crossings.toml"
LIMITS = (ngspice.ROOT / "signoff/pomir.limits.toml", ngspice.ROOT / "signoff/pomir.toml")


class CrossingError(Exception):
    """A configuration or a result that the crossings can't use."""


def load(path=CONFIG):
    """The benches and the crossings of the configuration, checked."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None
    benches, crossings = table.get("benches"), table.get("crossing")
    if not benches or not crossings:
        raise CrossingError(f"{path} needs a list of benches and at least one [[crossing]]")
    for crossing in crossings:
        missing = {"name", "process", "passives", "temp", "vdd", "vddl"} - set(crossing)
        if missing:
            raise CrossingError(f"{path}: crossing {crossing.get('name', '?')} lacks {', '.join(sorted(missing))}")
        if crossing["process"] not in kit.PROCESSES or crossing["passives"] not in kit.PASSIVE_CORNERS:
            raise CrossingError(f"{path}: crossing {crossing['name']} has an unknown process or passive corner")
    return benches, crossings


def rows(paths=LIMITS):
    """{bench: [(figure, row name, min, max)]} of the rows judged at corners, stretch rows reported without a limit."""
    found = {}
    for path in paths:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if "samples" in spec and not spec.get("stretch"):
                continue
            low, high = (None, None) if spec.get("stretch") else (spec.get("min"), spec.get("max"))
            entries = found.setdefault(bench, [])
            if all(entry[0] != figure or entry[2:] != (low, high) for entry in entries):
                entries.append((figure, spec["name"], low, high))
    for bench, entries in found.items():
        limited = {entry[0] for entry in entries if entry[2:] != (None, None)}
        found[bench] = [entry for entry in entries if entry[0] not in limited or entry[2:] != (None, None)]
    return found


def judge(value, low, high):
    """'pass', 'miss' or 'reported' for a figure against its bounds."""
    if value is None or not math.isfinite(value):
        return "miss"
    if low is None and high is None:
        return "reported"
    if (low is not None and value < low) or (high is not None and value > high):
        return "miss"
    return "pass"


def run_one(crossing, bench):
    folder = BUILD / "crossings" / f"{crossing['name']}_{bench}"
    parameters = {"vdd": crossing["vdd"], "vddl": crossing["vddl"]}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.json").unlink(missing_ok=True)
    deck = ngspice.compose(bench, crossing["process"], crossing["temp"], parameters, folder=folder,
                           passive=crossing["passives"])
    print(f"crossings: {crossing['name']}: {bench} in {folder}", flush=True)
    try:
        figures, seconds = ngspice.figures(deck, folder, bench)
    except ngspice.RunError as error:
        print(f"crossings: {crossing['name']}: {bench} failed: {error}", flush=True)
        return crossing, bench, None, 0.0
    print(f"crossings: {crossing['name']}: {bench} took {seconds:.0f} s", flush=True)
    (folder / "figures.json").write_text(json.dumps(figures))
    return crossing, bench, figures, seconds


def saved(crossing, bench):
    """The figures of an earlier run, or None where it failed or never ran."""
    path = BUILD / "crossings" / f"{crossing['name']}_{bench}" / "figures.json"
    return (crossing, bench, json.loads(path.read_text()) if path.is_file() else None, 0.0)


def results_table(runs, judged):
    """[(crossing, bench, figure, value, limit, verdict)] of every judged figure, misses included."""
    table = []
    for crossing, bench, figures, _ in runs:
        for figure, _, low, high in judged.get(bench, []):
            value = None if figures is None else figures.get(figure)
            limit = "none" if low is None and high is None else (f"at least {low:g}" if low is not None else f"at most {high:g}")
            table.append((crossing["name"], bench, figure, value, limit, judge(value, low, high)))
    return table


def write_rst(table, crossings, path):
    lines = ["Corner crossings", "================", "",
             "Each block's shortest bench was run once at the crossings of the specification's",
             "ranges below, on the schematic, with ``make crossings``. Every figure is judged",
             "against its row in ``signoff/pomir.limits.toml`` or ``signoff/pomir.toml`` at the",
             "bench's own parameters, so a row swept over VTG or RTD is judged at one point here.",
             "A run that ngspice could not finish is listed as a miss without a figure.",
             f"Of the {sum(row[5] != 'reported' for row in table)} judged figures, "
             f"{sum(row[5] == 'miss' for row in table)} missed their rows.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Conditions"]
    for crossing in crossings:
        lines += [f"   * - {crossing['name']}", f"     - {crossing.get('about', '')}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Crossing", "     - Bench", "     - Figure", "     - Value", "     - Limit", "     - Result"]
    for name, bench, figure, value, limit, verdict in table:
        shown = "no figure" if value is None else f"{value:.4g}"
        lines += [f"   * - {name}", f"     - {bench}", f"     - {figure}", f"     - {shown}", f"     - {limit}", f"     - {verdict}"]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    options = argparse.ArgumentParser(prog="make crossings", description=__doc__)
    options.add_argument("--only", nargs="*", default=None, help="crossings to run, by name")
    options.add_argument("--benches", nargs="*", default=None)
    options.add_argument("--doc", default="doc/crossings.rst")
    options.add_argument("--workers", type=int, choices=(1, 2), default=2)
    options.add_argument("--report", action="store_true", help="write the table from the runs already made")
    arguments = options.parse_args(argv)
    try:
        benches, crossings = load()
        if arguments.only:
            crossings = [crossing for crossing in crossings if crossing["name"] in arguments.only]
        benches = [bench for bench in (arguments.benches or benches) if (ngspice.ROOT / "benches" / f"{bench}.sp").is_file()]
        if not crossings or not benches:
            raise CrossingError("nothing to run: no crossing or no bench matches")
        judged = rows()
        jobs = [(crossing, bench) for crossing in crossings for bench in benches]
        if arguments.report:
            runs = [saved(*job) for job in jobs]
        else:
            print(f"crossings: {len(jobs)} runs, {arguments.workers} at a time", flush=True)
            with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
                runs = list(pool.map(lambda job: run_one(*job), jobs))
        table = results_table(runs, judged)
        for row in table:
            value = "no figure" if row[3] is None else f"{row[3]:.4g}"
            print(f"{row[0]:18s} {row[1]:11s} {row[2]:22s} {value:>10s}  {row[4]:14s} {row[5]}")
        if arguments.only is None and arguments.benches is None or arguments.report:
            write_rst(table, crossings, ngspice.ROOT / arguments.doc)
            print(f"crossings: table in {arguments.doc}", flush=True)
        misses = sum(row[5] == "miss" for row in table)
        print(f"crossings: {misses} of {len(table)} figures missed their rows", flush=True)
    except (kit.SetupError, CrossingError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
