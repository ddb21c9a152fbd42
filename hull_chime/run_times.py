"""Wall time of each run of a signoff configuration, longest first, from its run folders."""

import sys
from pathlib import Path


class RunTimeError(RuntimeError):
    pass


def run_folders(top):
    """Run folders of build/signoff/NAME: spec/BENCH/RUN and faults/FAULT/run/spec/BENCH/RUN."""
    top = Path(top)
    if not (top / "spec").is_dir():
        raise RunTimeError(f"{top}: no spec folder")
    folders = [path for path in (top / "spec").glob("*/*") if path.is_dir()]
    folders += [path for path in (top / "faults").glob("*/run/spec/*/*") if path.is_dir()]
    if not folders:
        raise RunTimeError(f"{top}: no run folders")
    return folders


def span(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file() and not path.is_symlink()]
    if not times:
        raise RunTimeError(f"{folder}: no files")
    return max(times) - min(times), min(times)


def table(top):
    """(name, start in minutes from the first run, wall minutes), longest first."""
    top = Path(top)
    rows = []
    for folder in run_folders(top):
        seconds, first = span(folder)
        rows.append((str(folder.relative_to(top)), first, seconds))
    earliest = min(first for _, first, _ in rows)
    rows = [(name, (first - earliest) / 60, seconds / 60) for name, first, seconds in rows]
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m hull_chime.run_times build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        rows = table(argv[0])
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(f"{'run':60s} {'start (min)':>11s} {'wall (min)':>10s}")
    for name, start, minutes in rows:
        print(f"{name:60s} {start:11.1f} {minutes:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
