#!/usr/bin/env python3
"""CPU seconds of a bench run and its cost per simulated nanosecond."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

T_STOP = re.compile(r"(?m)^\.csparam\s+t_stop\s*=\s*([-+0-9.eE]+)\s*$")


class CpuTimeError(Exception):
    pass


def simulated_ns(stimulus):
    try:
        text = Path(stimulus).read_text()
    except OSError as error:
        raise CpuTimeError(f"cannot read {stimulus}: {error.strerror}")
    match = T_STOP.search(text)
    if not match:
        raise CpuTimeError(f"{stimulus} sets no t_stop")
    try:
        stop = float(match[1])
    except ValueError:
        raise CpuTimeError(f"{stimulus}: t_stop {match[1]} is not a number")
    if not stop > 0:
        raise CpuTimeError(f"{stimulus}: t_stop is not positive")
    return stop * 1e9


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stimulus", required=True, help="stimulus include that sets t_stop")
    parser.add_argument("--name", default="run")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the run, after --")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    try:
        if not command:
            raise CpuTimeError("no command to time")
        length = simulated_ns(args.stimulus)
        before = children_cpu()
        done = subprocess.run(command, stdout=subprocess.DEVNULL)
        seconds = children_cpu() - before
        if done.returncode != 0:
            raise CpuTimeError(f"{' '.join(command)} exited with {done.returncode}")
    except (CpuTimeError, OSError) as error:
        print(f"cpu_time.py: {error}", file=sys.stderr)
        return 1
    print(f"{args.name}: {seconds:.1f} s CPU for {length:.0f} ns, {seconds / length:.2f} s per simulated ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
