#!/usr/bin/env python3
"""Sweep the bitcell and header over rail and temperature, one ngspice process a seed, and fit the model."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import pitram_model as model  # noqa: E402
import snm  # noqa: E402

SWEEP_DECK = ROOT / "benches" / "model_sweep.sp"
HEADER_DECK = ROOT / "benches" / "model_header.sp"
HEADER_DECK_NAME = "model_header.sp"
RESULT = "model.json"
SEEDS = tuple(range(1, 41))
STEP = "4m"  # DC step of the butterflies; 2 mV gave the same SNM figures within 0.3 mV at 1.6 times the CPU
CELL_STATE_FRACTION = 0.1  # largest distance of Q from VSS and of QB from the rail, over the rail
RAIL_ERROR_V = 0.01  # VVDD against VDDL
BALANCE = 1e-3  # supply against ground current, relative


class SweepError(Exception):
    pass


def grid_rails():
    return tuple(sorted(model.FIT_RAILS + (model.HELD_OUT_RAIL,)))


def label(value):
    """Grid value as the deck writes it, which is also how ngspice echoes it back."""
    return f"{value:g}"


# CORNER HEADER

def lib_sections(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from error
    return {match.lower() for match in re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", text)}


def mismatch_header(text, seed, sections=lib_sections):
    """The corner's header with every library on its mismatch section and the seed set.

    signoff gives a command bench the plain corner sections. Where a library has a section named
    SECTION_mismatch it is taken, as signoff does for the sampled deck benches.
    """
    lines, switched = [], 0
    for line in text.splitlines():
        match = re.fullmatch(r"\s*\.lib\s+(\S+)\s+(\S+)\s*", line, re.I)
        if match:
            path, section = match[1], match[2]
            names = sections(path)
            if section.lower().endswith("_mismatch"):
                switched += 1
            elif f"{section.lower()}_mismatch" in names:
                line = f".lib {path} {section}_mismatch"
                switched += 1
            elif any(name.endswith("_mismatch") for name in names):
                raise SweepError(f"{path} has mismatch sections, but none for {section}")
        elif re.match(r"\s*\.option\s+seed\s*=", line, re.I):
            continue
        lines.append(line)
    if switched == 0:
        raise SweepError("the header has no library with a mismatch section")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# DECKS

def set_line(text, name, value):
    pattern = rf"(?m)^(\s*)set {name} = .*$"
    if not re.search(pattern, text):
        raise SweepError(f"the deck has no 'set {name} = ...' line")
    return re.sub(pattern, lambda match: f"{match[1]}set {name} = {value}", text)


def deck_text(template, includes, rails, temps, step=None):
    """A template with signoff's includes in place of its own and the grid of this run."""
    lines = template.splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\s", line, re.I)]
    text = "\n".join([lines[0], *(f".include {path}" for path in includes), *body]) + "\n"
    text = set_line(text, "rails", "( " + " ".join(label(rail) for rail in rails) + " )")
    text = set_line(text, "temps", "( " + " ".join(label(temp) for temp in temps) + " )")
    if step is not None:
        text = set_line(text, "step", step)
    return text


# NGSPICE OUTPUT

# A singular-matrix warning at xhdr.ghd, which gmin stepping then recovers from (about one seed in 40 at
# ss, ff and sf), is not taken as a failure. The supply and ground currents of that op must still agree.
FAILURE = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|transient op|source stepping failed"
                     r"|checkvalid|no such (vector|variable|device)|timestep too small")


def ngspice_failed(log):
    return FAILURE.search(log) is not None


def number(token, where):
    try:
        value = float(token)
    except ValueError as error:
        raise SweepError(f"{where}: {token!r} is not a number") from error
    if not np.isfinite(value):
        raise SweepError(f"{where}: {token!r} is not finite")
    return value


def read_leakage(log, rails, temps, drop):
    """Cell and header leakage (A) at every grid point from the echo lines of one seed's log."""
    wanted = {(label(temp), label(rail)) for temp in temps for rail in rails}
    tables = {"cell": {}, "header": {}}
    for line_number, line in enumerate(log.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in tables:
            continue
        where = f"log line {line_number}"
        expected = 7 if fields[0] == "cell" else 8
        if len(fields) != expected:
            raise SweepError(f"{where}: expected {expected} fields in {line!r}")
        key = (fields[1], fields[2])
        if key not in wanted:
            raise SweepError(f"{where}: {key} is not a point of the grid")
        table = tables[fields[0]]
        if key in table:
            raise SweepError(f"{where}: {fields[0]} point {key} repeated")
        rail = number(fields[2], where)
        leak, ground, *levels = [number(token, where) for token in fields[3:]]

        if fields[0] == "cell":
            v_q, v_qb = levels
            if v_q > CELL_STATE_FRACTION * rail or v_qb < (1 - CELL_STATE_FRACTION) * rail:
                raise SweepError(f"{where}: the cell lost its state (Q {v_q:g} V, QB {v_qb:g} V)")
        else:
            v_vvdd, v_gl, v_gh = levels
            if abs(v_vvdd - rail) > RAIL_ERROR_V or v_gl > 0.1 or v_gh < rail + drop - 0.1:
                raise SweepError(f"{where}: the header is not on VDDL (VVDD {v_vvdd:g} V, GL {v_gl:g} V, "
                                 f"GH {v_gh:g} V)")
        if leak <= 0:
            raise SweepError(f"{where}: {fields[0]} leakage of {leak:g} A is not positive")
        if abs(leak - ground) > BALANCE * leak + 1e-15:
            raise SweepError(f"{where}: {fields[0]} supply current {leak:g} A and ground current {ground:g} A "
                             "differ")
        table[key] = leak

    for name, table in tables.items():
        missing = sorted(wanted - set(table))
        if missing:
            raise SweepError(f"no {name} leakage at {len(missing)} points, first {missing[0]}")
    return tables["cell"], tables["header"]


def curve_name(wordline, forced, temp, rail):
    return f"wl{wordline}-{forced}-{label(temp)}-{label(rail)}.txt"


def read_butterflies(folder, rails, temps, keep=False):
    """Read (wordline on the rail) and hold (wordline at 0) SNM in mV at every grid point."""
    margins = {}
    for temp in temps:
        for rail in rails:
            values = []
            for wordline in (1, 0):
                paths = [Path(folder) / curve_name(wordline, forced, temp, rail) for forced in ("q", "qb")]
                try:
                    values.append(1e3 * snm.snm(snm.read_curve(paths[0]), snm.read_curve(paths[1])))
                except snm.ButterflyError as error:
                    raise SweepError(str(error)) from error
                if not keep:
                    for path in paths:
                        path.unlink()
            margins[(label(temp), label(rail))] = {"read_mv": values[0], "hold_mv": values[1]}
    return margins


# ONE SEED

def run_seed(seed, folder, header_text, netlist, rails, temps, drop, step=STEP, keep=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(mismatch_header(header_text, seed))
    includes = [(folder / "corner.spice").resolve(), Path(netlist).resolve()]

    sweep = SWEEP_DECK.read_text()
    if not re.search(rf"(?m)^\s*source {re.escape(HEADER_DECK_NAME)}\s*$", sweep):
        raise SweepError(f"{SWEEP_DECK.name} does not source {HEADER_DECK_NAME}")
    (folder / "model_sweep.sp").write_text(deck_text(sweep, includes, rails, temps, step))
    (folder / HEADER_DECK_NAME).write_text(deck_text(HEADER_DECK.read_text(), includes, rails, temps))

    done = subprocess.run(["ngspice", "-b", "model_sweep.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0 or ngspice_failed(log):
        raise SweepError(f"seed {seed}: ngspice failed, see {folder / 'ngspice.log'}")
    try:
        cells, headers = read_leakage(log, rails, temps, drop)
        margins = read_butterflies(folder, rails, temps, keep)
    except SweepError as error:
        raise SweepError(f"seed {seed}: {error}") from error
    return {key: {**margins[key], "cell": cells[key], "header": headers[key]} for key in margins}


def run_all(seeds, folder, header_text, netlist, rails, temps, drop, jobs=1, step=STEP, keep=False):
    def one(seed):
        return run_seed(seed, Path(folder) / f"seed_{seed:02d}", header_text, netlist, rails, temps, drop,
                        step, keep)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(seeds, pool.map(one, seeds)))


def grid_points(results, seeds, rails, temps):
    """Samples of every seed gathered a grid point at a time, in the seeds' order."""
    points = []
    for temp in temps:
        for rail in rails:
            key = (label(temp), label(rail))
            rows = []
            for seed in seeds:
                if key not in results.get(seed, {}):
                    raise SweepError(f"seed {seed} has no point at {rail} V {temp} C")
                rows.append(results[seed][key])
            points.append({
                "rail": rail, "temp": temp, "held_out": model.is_held_out(rail),
                "read_snm_mv": [row["read_mv"] for row in rows],
                "hold_snm_mv": [row["hold_mv"] for row in rows],
                "cell_leak_a": [row["cell"] for row in rows],
                "header_leak_a": [row["header"] for row in rows],
            })
    return points


# FIGURES

def figures(fit, points, vdd, temp, drop):
    """Figures of one corner: the held-out comparison at its temperature and the model at its VDDL."""
    if not any(abs(temp - grid) < 1e-6 for grid in model.TEMPS):
        raise SweepError(f"the corner's {temp:g} C is not a temperature of the grid")
    vddl = vdd - drop
    if not model.FIT_RAILS[0] <= vddl <= model.FIT_RAILS[-1]:
        raise SweepError(f"the corner's VDDL of {vddl:g} V lies outside the fitted rails")
    held = [point for point in points if point["held_out"] and abs(point["temp"] - temp) < 1e-6]
    if len(held) != 1:
        raise SweepError(f"{len(held)} held-out points at {temp:g} C")
    read = np.asarray(held[0]["read_snm_mv"])
    hold = np.asarray(held[0]["hold_snm_mv"])
    rail = model.HELD_OUT_RAIL

    read_model = fit.read_mean(rail, temp)
    return {
        "read_snm_err_mv": abs(read_model - read.mean()),
        "read_snm_mean_mv": read.mean(),
        "read_snm_model_mv": read_model,
        "hold_snm_err_mv": abs(fit.hold_mean(rail, temp) - hold.mean()),
        "read_snm_3sigma_mv": read_model - 3 * fit.read_sigma(rail, temp),
        "read_snm_3sigma_sim_mv": read.mean() - 3 * read.std(ddof=1),
        "hold_snm_3sigma_mv": fit.hold_mean(rail, temp) - 3 * fit.hold_sigma(rail, temp),
        "partition_yield": fit.partition_yield(vddl, temp),
        "partition_fail": fit.partition_fail(vddl, temp),
        "i_array_ua": 1e6 * fit.array_standby_a(vddl, temp),
        "read_mean_rms_mv": fit.surfaces["read_mean"].rms,
        "read_sigma_rms_mv": fit.surfaces["read_sigma"].rms,
        "hold_mean_rms_mv": fit.surfaces["hold_mean"].rms,
        "hold_sigma_rms_mv": fit.surfaces["hold_sigma"].rms,
        "cell_leak_rms_pct": 100 * fit.surfaces["log_cell_leak"].rms,
        "header_leak_rms_pct": 100 * fit.surfaces["log_header_leak"].rms,
    }


def write_record(path, record):
    text = json.dumps(record, indent=1)
    # The generator's name goes on the first line.
    Path(path).write_text(text.replace("{\n ", "{", 1) + "\n")


# COMMAND

def seed_list(text):
    seeds = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        seeds += range(int(first), int(last or first) + 1)
    if not seeds or len(set(seeds)) != len(seeds) or min(seeds) < 1:
        raise argparse.ArgumentTypeError(f"bad seed list {text!r}")
    return tuple(seeds)


def value_list(text):
    return tuple(float(value) for value in text.split(","))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--drop", type=float, default=os.environ.get("SIGNOFF_VDDL_DROP"))
    parser.add_argument("--seeds", type=seed_list, default=SEEDS, help="e.g. 1-40 or 3,7")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--step", default=STEP, help="DC step of the butterflies")
    parser.add_argument("--rails", type=value_list, help="only these rails, with --no-fit")
    parser.add_argument("--temps", type=value_list, help="only these temperatures, with --no-fit")
    parser.add_argument("--no-fit", action="store_true", help="write the samples alone")
    parser.add_argument("--keep-curves", action="store_true")
    args = parser.parse_args(argv)

    try:
        for name in ("header", "netlist", "dir", "corner", "vdd", "temp", "drop"):
            if getattr(args, name) is None:
                raise SweepError(f"--{name} or its SIGNOFF_ variable is needed")
        if (args.rails or args.temps) and not args.no_fit:
            raise SweepError("--rails and --temps change the grid, so they need --no-fit")
        if args.jobs < 1:
            raise SweepError("--jobs must be at least 1")
        rails = args.rails or grid_rails()
        temps = args.temps or model.TEMPS
        header_text = Path(args.header).read_text()

        start = time.monotonic()
        results = run_all(args.seeds, args.dir, header_text, args.netlist, rails, temps, args.drop,
                          args.jobs, args.step, args.keep_curves)
        points = grid_points(results, args.seeds, rails, temps)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        record = {
            "generator": "model/margin_sweep.py",
            "corner": {"name": args.corner, "vdd": args.vdd, "temp": args.temp, "vddl_drop": args.drop},
            "seeds": list(args.seeds), "step": args.step, "rails": list(rails), "temps": list(temps),
            "held_out_rail": model.HELD_OUT_RAIL,
            "points": points,
        }
        found = {}
        if not args.no_fit:
            fit = model.MarginModel.fit(points)
            record["fit"] = fit.to_json()
            found = figures(fit, points, args.vdd, args.temp, args.drop)
            record["figures"] = found
        cpu = children.ru_utime + children.ru_stime + time.process_time()
        record["cpu_s"] = cpu
        write_record(Path(args.dir) / RESULT, record)
    except (SweepError, model.ModelError, OSError) as error:
        print(f"margin_sweep.py: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.9g}" if name == "partition_yield" else f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
