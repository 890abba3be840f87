"""Processor time of the simulation runs"""

import os
import re
import sys

DECK_MARK = "ngspice processor time"
DECK_LINE = re.compile(DECK_MARK + r": ([0-9.]+) minutes\s*$")
LOG_NAMES = {"run.log", "command.log"}
COMMAND_LINE = re.compile(r"^(\S+) finished with exit code (-?\d+) after ([0-9.]+) processor minutes\s*$")


class TimeError(Exception):
    pass


def process_times(pid, root="/proc"):
    """Return (name, parent, processor seconds) of one process from its stat file."""
    path = os.path.join(root, str(pid), "stat")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TimeError(f"cannot read {path}: {error}") from None

    # The name sits in parentheses and may itself hold spaces or parentheses
    opening, closing = text.find("("), text.rfind(")")
    fields = text[closing + 1:].split()
    if opening < 0 or closing < opening or len(fields) < 13:
        raise TimeError(f"{path} is not a process status line")
    ticks = os.sysconf("SC_CLK_TCK")
    return text[opening + 1:closing], int(fields[1]), (int(fields[11]) + int(fields[12])) / ticks


def ngspice_minutes(pid, root="/proc"):
    """Return the processor minutes of the nearest ngspice process among the ancestors of pid.

    A deck reaches this script through ngspice's shell command, so ngspice is its parent's parent.
    """
    while pid > 1:
        name, parent, seconds = process_times(pid, root)
        if name == "ngspice":
            return seconds / 60
        pid = parent
    raise TimeError("no ngspice process among the ancestors")


def bench_of(path):
    """Return the label of the bench whose run wrote the log at path, or None for a log of no run."""
    parts = os.path.normpath(path).split(os.sep)
    if "spec" not in parts:
        return None
    last = len(parts) - 1 - parts[::-1].index("spec")
    if last + 2 >= len(parts):
        return None
    bench = parts[last + 1]
    if "faults" in parts[:last]:
        return f"{bench}, fault {parts[parts.index('faults') + 1]}"
    return bench


def log_minutes(path):
    """Return (ngspice runs, processor minutes) that one run's log reports.

    A deck's run.log holds one line from this script, a command bench's command.log one line for
    each ngspice run that it started. A log with neither, or with a deck line and command lines together, fails.
    """
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    deck = [line for line in lines if DECK_MARK in line]
    command = [COMMAND_LINE.match(line) for line in lines if " processor minutes" in line]
    if any(DECK_LINE.search(line) is None for line in deck) or any(match is None for match in command):
        raise TimeError(f"{path} holds a processor time line that does not parse")
    if len(deck) > 1 or (deck and command) or not (deck or command):
        raise TimeError(f"{path} does not report the processor time of its runs")
    if deck:
        return 1, float(DECK_LINE.search(deck[0]).group(1))
    return len(command), sum(float(match.group(3)) for match in command)


def bench_table(folders):
    """Return {bench label: [logs, ngspice runs, processor minutes]} over the run logs in the folders."""
    table = {}
    for folder in folders:
        if not os.path.isdir(folder):
            raise TimeError(f"no run folder at {folder}")
        for directory, _, files in sorted(os.walk(folder)):
            for name in sorted(LOG_NAMES & set(files)):
                path = os.path.join(directory, name)
                bench = bench_of(path)
                if bench is None:
                    continue
                runs, minutes = log_minutes(path)
                row = table.setdefault(bench, [0, 0, 0.0])
                row[0] += 1
                row[1] += runs
                row[2] += minutes
    if not table:
        raise TimeError(f"no run logs found under {', '.join(folders)}")
    return table


def format_table(table):
    """Return the table as Markdown rows, largest first, with a total."""
    lines = ["| Bench | Runs | ngspice runs | Processor minutes |", "|---|---|---|---|"]
    for bench, (logs, runs, minutes) in sorted(table.items(), key=lambda item: -item[1][2]):
        lines.append(f"| {bench} | {logs} | {runs} | {minutes:.1f} |")
    total = sum(row[2] for row in table.values())
    lines.append(f"| total | {sum(row[0] for row in table.values())} | {sum(row[1] for row in table.values())} | {total:.1f} |")
    return "\n".join(lines)


def main(arguments):
    if arguments[:1] == ["run"] and len(arguments) == 1:
        print(f"{DECK_MARK}: {ngspice_minutes(os.getpid()):.2f} minutes", flush=True)
        return
    if arguments[:1] == ["table"] and len(arguments) > 1:
        print(f"processor time: reading the run logs under {', '.join(arguments[1:])}", flush=True)
        print(format_table(bench_table(arguments[1:])))
        return
    raise TimeError("usage: processor_time.py run | table FOLDER ...")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TimeError, OSError) as error:
        print(f"processor time failed: {error}", file=sys.stderr)
        sys.exit(1)
