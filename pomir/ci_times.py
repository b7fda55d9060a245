"""Seconds that each bench of a sign-off run spent in its simulations."""

import argparse
import sys
from pathlib import Path


class TimesError(Exception):
    """A run folder that holds no timed simulation."""


def bench_of(run, root):
    """The bench a run folder belongs to, with the fault it ran under."""
    parts = [part for part in run.relative_to(root).parts[:-1] if part not in ("spec", "run")]
    if not parts:
        raise TimesError(f"{run} lies directly in {root}, so its bench can't be told")
    return "/".join(parts)


def run_seconds(command):
    """From the command line signoff writes at a run's start to the last line of its log."""
    log = command.with_suffix("")
    if not log.is_file():
        raise TimesError(f"{command.parent} has a command line but no {log.name}, so it never ran or was removed")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{command.parent}: {log.name} is older than its command line")
    return seconds


def collect(roots):
    """{bench: [seconds of each run]} over every run below the given sign-off folders."""
    benches = {}
    for root in roots:
        root = Path(root)
        if not root.is_dir():
            raise TimesError(f"no sign-off run folder {root}")
        # Only the benches' own runs count; a fault's outer log spans the runs inside it.
        commands = sorted(path for pattern in ("run.log.cmd", "command.log.cmd") for path in root.rglob(pattern)
                          if "spec" in path.relative_to(root).parts)
        if not commands:
            raise TimesError(f"{root} holds no bench run with a command line, so no simulation of it can be timed")
        for command in commands:
            name = bench_of(command.parent, root)
            if len(roots) > 1:
                name = f"{root.name}: {name}"
            benches.setdefault(name, []).append(run_seconds(command))
    return benches


def table(benches):
    """A Markdown table of the benches, largest share first, and the total seconds."""
    total = sum(sum(times) for times in benches.values())
    if total <= 0:
        raise TimesError("the runs took no time at all")
    lines = ["| Bench | Runs | Seconds a run | Seconds | Share |", "|---|---|---|---|---|"]
    for name, times in sorted(benches.items(), key=lambda item: -sum(item[1])):
        spent = sum(times)
        lines.append(f"| {name} | {len(times)} | {spent / len(times):.0f} | {spent:.0f} | {100 * spent / total:.1f} % |")
    lines.append(f"| all | {sum(len(times) for times in benches.values())} | | {total:.0f} | 100 % |")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make ci-times", description=__doc__)
    parser.add_argument("runs", nargs="+", help="sign-off run folders, for example build/signoff/pomir")
    arguments = parser.parse_args(argv)
    try:
        print(f"ci-times: reading the runs below {', '.join(arguments.runs)}", flush=True)
        text, total = table(collect(arguments.runs))
    except (TimesError, OSError) as error:
        print(f"ci-times: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"ci-times: {total / 60:.1f} single-thread minutes of simulation in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
