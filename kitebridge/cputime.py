"""Time taken by each bench of signoff runs: python3 -m kitebridge.cputime build/signoff/kitebridge [...].

Every run has its own folder. Its time is read from the files it leaves: from the deck (run.sp) or the
command's header (header.spice), written first, to the log, written last. ngspice runs on one thread, so
this wall time is the run's CPU time. The other tools of a run (extraction, LVS, DRC, post-processing) leave
their command line in NAME.log.cmd before they start and their log in NAME.log when they end; they count under
their own name, so that the table holds the extraction too.
"""

import sys
from collections import defaultdict
from pathlib import Path

FIRST = ("run.sp", "header.spice")
LAST = ("run.log", "command.log")


def run_times(folder):
    """(bench, run folder, seconds) for every finished run below folder."""
    folder = Path(folder)
    rows = []
    for first_name in FIRST:
        for first in sorted(folder.rglob(first_name)):
            lasts = [first.with_name(name) for name in LAST if first.with_name(name).is_file()]
            if not lasts:
                raise ValueError(f"{first.parent}: the run left no log")
            seconds = max(path.stat().st_mtime for path in lasts) - first.stat().st_mtime
            relative = first.parent.relative_to(folder)
            bench = relative.parts[-2] if len(relative.parts) >= 2 else relative.parts[0]
            rows.append((bench, str(relative), seconds))
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if log.name in LAST:
            continue
        if not log.is_file():
            raise ValueError(f"{command}: the tool left no log")
        rows.append((f"{log.stem} (tool)", str(command.parent.relative_to(folder)),
                     log.stat().st_mtime - command.stat().st_mtime))
    return rows


def table(rows):
    totals = defaultdict(float)
    counts = defaultdict(int)
    for bench, _, seconds in rows:
        totals[bench] += seconds
        counts[bench] += 1
    lines = [f"{'bench':40} {'runs':>5} {'seconds':>9} {'minutes':>8}"]
    for bench in sorted(totals):
        lines.append(f"{bench:40} {counts[bench]:5d} {totals[bench]:9.0f} {totals[bench] / 60:8.1f}")
    whole = sum(totals.values())
    lines.append(f"{'all':40} {sum(counts.values()):5d} {whole:9.0f} {whole / 60:8.1f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or not all(Path(folder).is_dir() for folder in argv):
        print("usage: python3 -m kitebridge.cputime RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    rows = []
    try:
        for folder in argv:
            prefix = f"{Path(folder).name}:" if len(argv) > 1 else ""
            found = run_times(folder)
            if not found:
                print(f"error: no runs below {folder}", file=sys.stderr)
                return 1
            rows += [(prefix + bench, run, seconds) for bench, run, seconds in found]
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
