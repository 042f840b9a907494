import argparse
import os
import shlex
import sys


class RunTimeError(Exception):
    pass


def tool_of(line):
    """What a command line of signoff starts: the program, or the command of a bench."""
    try:
        words = shlex.split(line)
    except ValueError:
        words = []
    if len(words) < 4 or words[0] != "cd" or words[2] != "&&":
        raise RunTimeError(f"unparsed command line {line[:80]!r}")
    words = words[3:]
    if words[0] == "stdbuf":
        words = words[2:]
    if not words:
        raise RunTimeError(f"unparsed command line {line[:80]!r}")
    if words[0] == "bash" and "-c" in words[:-1]:
        return words[words.index("-c") + 1]
    return os.path.basename(words[0])


def run_times(folder):
    """[(seconds, log, tool)] of every tool run that signoff logged under one configuration's folder.

    signoff writes LOG.cmd just before it starts a tool and the tool writes LOG until it ends, so
    a run lasts from the first file's time to the second's. Any wait for a free core is counted."""
    if not os.path.isdir(folder):
        raise RunTimeError(f"{folder}: no such folder")
    runs = []
    for base, _, names in os.walk(folder):
        for name in sorted(names):
            if not name.endswith(".log.cmd"):
                continue
            command = os.path.join(base, name)
            log = command[:-len(".cmd")]
            with open(command) as handle:
                lines = handle.read().splitlines()
            if len(lines) != 1:
                raise RunTimeError(f"{command}: {len(lines)} lines, expected one command line")
            try:
                tool = tool_of(lines[0])
            except RunTimeError as error:
                raise RunTimeError(f"{command}: {error}") from None
            if not os.path.isfile(log):
                raise RunTimeError(f"{command}: its log {os.path.basename(log)} is missing")
            seconds = os.stat(log).st_mtime - os.stat(command).st_mtime
            if seconds < 0:
                raise RunTimeError(f"{log} is older than its command line")
            runs.append((seconds, os.path.relpath(log, os.path.dirname(folder.rstrip("/"))), tool))
    if not runs:
        raise RunTimeError(f"{folder}: no run logs")
    return runs


def slowest(folders, count):
    runs = [run for folder in folders for run in run_times(folder)]
    return sorted(runs, key=lambda run: (-run[0], run[1]))[:count]


def main(argv):
    parser = argparse.ArgumentParser(description="slowest tool runs of signoff run folders")
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    parser.add_argument("--count", type=int, default=5)
    args = parser.parse_args(argv)
    try:
        runs = slowest(args.folders, args.count)
    except (OSError, RunTimeError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(f"slowest {len(runs)} runs:")
    for seconds, log, tool in runs:
        print(f"{seconds:8.0f} s  {log} ({tool})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
