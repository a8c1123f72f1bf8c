#!/usr/bin/env python3
"""Prints the longest runs of a sign-off folder, from the times of each run's command file and log."""

import sys
from pathlib import Path


def run_times(folder):
    """(seconds, run) for every tool run under folder. signoff writes LOG.cmd as a run starts and
    the log until it ends, so the log's last change less the command file's is the run's wall time."""
    found = []
    for command in sorted(Path(folder).rglob("*.log.cmd")):
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.exists():
            raise ValueError(f"{command} has no log beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        found.append((seconds, str(log.parent.relative_to(folder))))
    if not found:
        raise ValueError(f"no runs under {folder}")
    return sorted(found, key=lambda pair: (-pair[0], pair[1]))


def main(argv):
    if len(argv) < 2:
        print("usage: longest_runs.py FOLDER [COUNT]", file=sys.stderr)
        return 2
    count = int(argv[2]) if len(argv) > 2 else 5
    try:
        times = run_times(argv[1])
    except ValueError as error:
        print(f"longest_runs: {error}", file=sys.stderr)
        return 1
    for seconds, run in times[:count]:
        print(f"{seconds:8.0f} s  {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
