#!/usr/bin/env python3
"""Margin-read limits of nominal cells over fixed-seed mismatch samples, and the partitions left on VDDL."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import crossing  # noqa: E402
import margin_sweep  # noqa: E402
import weak_window  # noqa: E402

FULL_DECK = ROOT / "benches" / "margin_read.sp"
LIMIT_DECK = ROOT / "benches" / "margin_limit.sp"
RESULT = "over_reject.txt"

SEEDS = tuple(range(1, 81))
PARTITION_CELLS = 64

# SEARCH
NOMINAL_SPAN, NOMINAL_HALVINGS = 0.6, 9   # reduced deck, no mismatch, from 0 down
SAMPLE_SPAN, SAMPLE_HALVINGS = 0.2, 8     # each side of the nominal limit
AGREEMENT = 0.02                          # shifts either side of the nominal limit run on both decks
FULL_HALVINGS = 5                         # full deck, inside the agreement bracket
SHIFT_TOLERANCE = 1e-5                    # ngspice echoes six significant digits

EDGES = ("in_rise", "in_fall", "pre_rise", "pre_fall", "sae_rise", "sae_fall")
EDGE_NETS = {"in": "dec0", "pre": "pre_n", "sae": "saeg"}


class OverRejectError(Exception):
    pass


# BISECTION

def search(fails, near, far, halvings):
    """Bracket of the limit between a passing near end and a failing far end, by a fixed count of halvings.

    This is also the order in which the control block of the reduced deck runs its trials.
    """
    if fails(near):
        raise OverRejectError(f"fails at the near end ({near * 1e3:.2f} mV)")
    if not fails(far):
        raise OverRejectError(f"passes at the far end ({far * 1e3:.2f} mV)")
    return crossing.Edge(*weak_window.bisect(fails, near, far, halvings))


@dataclass
class Trial:
    index: int
    shift: float
    applied: float  # delvto read back after the alter
    passed: bool
    settled: bool


def replay(trials, near, far, halvings, sampled=None):
    """Bracket from the trials that one ngspice process reported, checked against search()."""
    remaining = list(trials)

    def fails(shift):
        if not remaining:
            raise OverRejectError(f"the log stops before the trial at {shift * 1e3:.2f} mV")
        trial = remaining.pop(0)
        if abs(trial.shift - shift) > SHIFT_TOLERANCE:
            raise OverRejectError(f"trial {trial.index} ran at {trial.shift * 1e3:.3f} mV where the bisection "
                                  f"puts {shift * 1e3:.3f} mV")
        if sampled is not None and abs(trial.applied - sampled - shift) > SHIFT_TOLERANCE:
            raise OverRejectError(f"trial {trial.index} set delvto to {trial.applied * 1e3:.3f} mV, not the "
                                  f"sampled {sampled * 1e3:.3f} mV plus {shift * 1e3:.3f} mV")
        if not trial.settled:
            raise OverRejectError(f"Q has not settled at {shift * 1e3:.2f} mV")
        return not trial.passed

    edge = search(fails, near, far, halvings)
    if remaining:
        raise OverRejectError(f"{len(remaining)} trials after the last halving")
    return edge


# STATISTICS

def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def gamma_lower(a, x):
    """Regularised lower incomplete gamma function P(a, x), by its series or its continued fraction."""
    if x <= 0:
        return 0.0
    scale = math.exp(a * math.log(x) - x - math.lgamma(a))
    if x < a + 1:
        term = total = 1 / a
        for k in range(1, 1000):
            term *= x / (a + k)
            total += term
            if term < total * 1e-15:
                return scale * total
        raise OverRejectError(f"gamma series did not converge at a = {a:g}, x = {x:g}")
    # Lentz's method for the upper function Q(a, x)
    b = x + 1 - a
    c, d = 1 / 1e-300, 1 / b
    h = d
    for k in range(1, 1000):
        an = -k * (k - a)
        b += 2
        d = an * d + b
        d = 1 / (d if abs(d) > 1e-300 else 1e-300)
        c = b + an / c
        c = c if abs(c) > 1e-300 else 1e-300
        h *= d * c
        if abs(d * c - 1) < 1e-15:
            return 1 - scale * h
    raise OverRejectError(f"gamma fraction did not converge at a = {a:g}, x = {x:g}")


def chi2_quantile(probability, freedom):
    """x with P(chi-square of that many degrees of freedom < x) = probability, by bisection."""
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = (low + high) / 2
        if gamma_lower(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_interval(sigma, count, confidence=0.95):
    """Two-sided confidence interval of a normal population's sigma from a sample sigma of count values."""
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / chi2_quantile(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi2_quantile(tail, freedom)))


def statistics(limits, cells=PARTITION_CELLS):
    """Figures of the sampled limits (V): mean and sigma in mV with sigma's 95 % interval, and the
    false-reject probability of one cell (its limit above 0, the normal fit with sigma at the interval's
    upper end) with the fraction of partitions of that many cells kept on VDDL."""
    if len(limits) < 2:
        raise OverRejectError(f"{len(limits)} samples, at least 2 needed")
    count = len(limits)
    mean = sum(limits) / count
    sigma = math.sqrt(sum((limit - mean) ** 2 for limit in limits) / (count - 1))
    if sigma <= 0:
        raise OverRejectError("every sample has the same limit")
    sigma_low, sigma_high = sigma_interval(sigma, count)
    p = normal_cdf(mean / sigma_high)
    return {
        "limit_mean_mv": mean * 1e3,
        "limit_sigma_mv": sigma * 1e3,
        "limit_sigma_low_mv": sigma_low * 1e3,
        "limit_sigma_high_mv": sigma_high * 1e3,
        "p_false_reject_point": normal_cdf(mean / sigma),
        "limit_min_mv": min(limits) * 1e3,
        "limit_max_mv": max(limits) * 1e3,
        "p_false_reject": p,
        "vddl_fraction": math.exp(cells * math.log1p(-p)) if p < 1 else 0.0,
        "samples": count,
    }


# NGSPICE OUTPUT

def parse_number(token, where):
    try:
        value = float(token)
    except ValueError as error:
        raise OverRejectError(f"{where}: {token!r} is not a number") from error
    if not math.isfinite(value):
        raise OverRejectError(f"{where}: {token!r} is not finite")
    return value


def read_values(log, names):
    """First 'name = value' of each name, as meas and echo print them."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)", log)
        if not match:
            raise OverRejectError(f"ngspice printed no {name}")
        found[name] = parse_number(match[1], name)
    return found


def read_trials(log):
    trials = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "trial":
            continue
        if len(fields) != 6:
            raise OverRejectError(f"unreadable trial line {line!r}")
        index = parse_number(fields[1], line)
        shift, applied, passed, settled = (parse_number(token, line) for token in fields[2:])
        if index != len(trials) or passed not in (0, 1) or settled not in (0, 1):
            raise OverRejectError(f"unreadable trial line {line!r}")
        trials.append(Trial(len(trials), shift, applied, passed == 1, settled == 1))
    return trials


def ngspice(deck, text):
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise OverRejectError(f"ngspice exited with {done.returncode} on {deck}")
    return log


# FULL DECK

def full_deck(template, header, netlist, dvt, edges=False):
    """The margin-read bench, with VDD/2 crossings of the control edges measured if asked."""
    text = crossing.margin_deck(template, header, netlist, dvt)
    if not edges:
        return text
    if text.count("\n.endc\n") != 1:
        raise OverRejectError(f"{FULL_DECK.name} needs exactly one .endc")
    lines = []
    for name in EDGES:
        signal, direction = name.split("_")
        lines.append(f"meas tran edge_{name} when v({EDGE_NETS[signal]})=$&half {direction}=1 from=$&t_edge")
    text = text.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")
    return text.replace("\n.end\n", f"\n.save v({EDGE_NETS['in']})\n.end\n")


class FullRead:
    """Margin reads of the nominal cell through the macro's control, one process a shift."""

    def __init__(self, header, netlist, folder, template=FULL_DECK):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.template = Path(template).read_text()
        self.results = {}

    def run(self, dvt, edges=False):
        deck = self.folder / f"margin_read_{len(self.results):02d}.sp"
        log = ngspice(deck, full_deck(self.template, self.header, self.netlist, dvt, edges))
        if crossing.ngspice_failed(log):
            raise OverRejectError(f"full deck at {dvt * 1e3:.2f} mV failed, see {deck.with_suffix('.log')}")
        passed = read_values(log, ["margin_pass"])["margin_pass"] > 0.5
        self.results[dvt] = passed
        if not edges:
            return passed, None
        times = read_values(log, [f"edge_{name}" for name in EDGES])
        return passed, {name: times[f"edge_{name}"] for name in EDGES}

    def fails(self, dvt):
        return not self.run(dvt)[0]


def check_edges(edges):
    order = [("in_rise", "pre_rise"), ("pre_rise", "sae_rise"), ("in_rise", "in_fall"),
             ("pre_rise", "pre_fall"), ("sae_rise", "sae_fall")]
    for first, second in order:
        if not edges[first] < edges[second]:
            raise OverRejectError(f"control edge {first} at {edges[first]:g} s is not before {second} at "
                                  f"{edges[second]:g} s")


# REDUCED DECK

def limit_deck(template, header, netlist, params):
    """The reduced bench with signoff's header and netlist, and its parameters set last."""
    return weak_window.with_includes(template, header, netlist,
                                     [f".param {name} = {value:.10g}" for name, value in params.items()])


@dataclass
class Sample:
    seed: int | None
    sampled: float  # the cell's own delvto on XPDR
    edge: crossing.Edge


class LimitSearch:
    """One ngspice process a sample, the whole bisection inside its control block."""

    def __init__(self, header_text, netlist, folder, edges, template=LIMIT_DECK):
        self.header_text = header_text
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder)
        self.edges = edges
        self.template = Path(template).read_text()

    def run(self, name, header_text, near, far, halvings):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "corner.spice"
        header.write_text(header_text)
        params = {"near": near, "far": far, "halvings": halvings,
                  **{f"t_{name}": value for name, value in self.edges.items()}}
        deck = folder / "margin_limit.sp"
        log = ngspice(deck, limit_deck(self.template, header.resolve(), self.netlist, params))
        sampled = read_values(log, ["sampled_delvto"])["sampled_delvto"]
        edge = replay(read_trials(log), near, far, halvings, sampled)
        if crossing.ngspice_failed(log):
            raise OverRejectError(f"ngspice failed, see {deck.with_suffix('.log')}")
        return sampled, edge

    def nominal(self, near, far, halvings, name="nominal"):
        try:
            sampled, edge = self.run(name, self.header_text, near, far, halvings)
        except OverRejectError as error:
            raise OverRejectError(f"{name} sample: {error}") from error
        return Sample(None, sampled, edge)

    def seed(self, seed, near, far, halvings):
        try:
            header = margin_sweep.mismatch_header(self.header_text, seed)
            sampled, edge = self.run(f"seed_{seed:02d}", header, near, far, halvings)
        except (OverRejectError, margin_sweep.SweepError) as error:
            raise OverRejectError(f"seed {seed}: {error}") from error
        return Sample(seed, sampled, edge)


# RESULTS

def result_text(samples, nominal_full, nominal_reduced, agreement, edges):
    lines = ["seed  limit_mv  pass_mv  fail_mv  own_delvto_mv"]
    for sample in samples:
        edge = sample.edge
        lines.append(f"{sample.seed:4d}  {edge.limit * 1e3:8.2f}  {edge.good * 1e3:7.2f}  {edge.bad * 1e3:7.2f}  "
                     f"{sample.sampled * 1e3:13.3f}")
    lines += ["", "deck     pass_mv  fail_mv  limit_mv"]
    for name, edge in (("full", nominal_full), ("reduced", nominal_reduced)):
        lines.append(f"{name:7s}  {edge.good * 1e3:7.2f}  {edge.bad * 1e3:7.2f}  {edge.limit * 1e3:8.2f}")
    lines += ["", "shift_mv  full  reduced"]
    for shift, (full, reduced) in sorted(agreement.items(), reverse=True):
        lines.append(f"{shift * 1e3:8.2f}  {'pass' if full else 'fail':4s}  {'pass' if reduced else 'fail'}")
    lines += ["", "edge      time_ns"]
    lines += [f"{name:8s}  {edges[name] * 1e9:.4f}" for name in EDGES]
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--drop", type=float, default=os.environ.get("SIGNOFF_VDDL_DROP"))
    parser.add_argument("--seeds", type=margin_sweep.seed_list, default=SEEDS, help="e.g. 1-40 or 3,7")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes at once")
    args = parser.parse_args(argv)

    try:
        for name in ("header", "netlist", "dir", "corner", "vdd", "temp"):
            if getattr(args, name) is None:
                raise OverRejectError(f"--{name} or its SIGNOFF_ variable is needed")
        if args.jobs < 1:
            raise OverRejectError("--jobs must be at least 1")
        folder = Path(args.dir)
        header_text = Path(args.header).read_text()
        start = time.monotonic()

        # CONTROL EDGES
        full = FullRead(args.header, args.netlist, folder / "full")
        passed, edges = full.run(0.0, edges=True)
        if not passed:
            raise OverRejectError("the nominal cell fails the full margin read with no shift")
        check_edges(edges)

        # NOMINAL LIMIT, REDUCED DECK
        search_limit = LimitSearch(header_text, args.netlist, folder, edges)
        nominal = search_limit.nominal(0.0, -NOMINAL_SPAN, NOMINAL_HALVINGS).edge
        centre = round(nominal.limit, 3)
        near, far = centre + AGREEMENT, centre - AGREEMENT

        # SAMPLES, AGREEMENT AND FULL-DECK LIMIT
        # The full-deck search takes one worker for its whole length, so it is submitted first.
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            full_job = pool.submit(search, full.fails, near, far, FULL_HALVINGS)
            check_job = pool.submit(search_limit.nominal, near, far, 0, "agreement")
            seed_jobs = [pool.submit(search_limit.seed, seed, centre + SAMPLE_SPAN, centre - SAMPLE_SPAN,
                                     SAMPLE_HALVINGS) for seed in args.seeds]
            try:
                samples = [job.result() for job in seed_jobs]
                check_job.result()
                try:
                    nominal_full = full_job.result()
                except OverRejectError as error:
                    raise OverRejectError(f"full deck against the reduced limit of {centre * 1e3:.0f} mV: "
                                          f"{error}") from error
            except BaseException:
                pool.shutdown(wait=True, cancel_futures=True)
                raise

        agreement = {0.0: (True, True), near: (full.results[near], True), far: (full.results[far], False)}
        figures = statistics([sample.edge.limit for sample in samples])
        figures["nominal_limit_mv"] = nominal_full.limit * 1e3
        figures["nominal_limit_reduced_mv"] = nominal.limit * 1e3
        conditions = f"corner = {args.corner}\nvdd = {args.vdd:g}\ntemp = {args.temp:g}\n"
        figure_lines = "".join(f"{name} = {value:.9g}\n" for name, value in figures.items())
        (folder / RESULT).write_text(conditions + figure_lines + "\n"
                                     + result_text(samples, nominal_full, nominal, agreement, edges))
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = children.ru_utime + children.ru_stime + time.process_time()
    except (OverRejectError, margin_sweep.SweepError, OSError) as error:
        print(f"over_reject.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if name == "samples":
            print(f"{name} = {value}")
        elif name == "vddl_fraction":
            print(f"{name} = {value:.9g}")
        else:
            print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
