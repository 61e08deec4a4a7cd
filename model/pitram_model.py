import json
import math
from dataclasses import dataclass

import numpy as np

# SPECIFICATION'S FLOORS AND THE ARRAY
READ_FLOOR_MV = 60.0
HOLD_FLOOR_MV = 150.0
CELLS_PER_PARTITION = 64
ARRAY_CELLS = 256
ARRAY_HEADERS = 4

# GRID
FIT_RAILS = (0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.35)
HELD_OUT_RAIL = 0.88
TEMPS = (-40.0, 27.0, 125.0)

# FITTED TERMS
# Each term is a pair (i, j) for x**i * y**j, with x the scaled rail and y the scaled temperature.
# Three temperatures allow at most a quadratic in y. The log of leakage gets its own quadratic in the
# rail at each temperature, because its curvature in the rail changes with temperature.
MEAN_TERMS = ((0, 0), (1, 0), (2, 0), (3, 0), (0, 1), (1, 1), (2, 1), (0, 2))
SIGMA_TERMS = ((0, 0), (1, 0), (2, 0), (0, 1), (1, 1))
LEAK_TERMS = ((0, 0), (1, 0), (2, 0), (0, 1), (1, 1), (2, 1), (0, 2), (1, 2), (2, 2))
TERMS = {
    "read_mean": MEAN_TERMS,
    "read_sigma": SIGMA_TERMS,
    "hold_mean": MEAN_TERMS,
    "hold_sigma": SIGMA_TERMS,
    "log_cell_leak": LEAK_TERMS,
    "log_header_leak": LEAK_TERMS,
}


class ModelError(Exception):
    pass


def scaled(rail, temp):
    """Rail and temperature mapped onto about -1 to 1 over the grid."""
    return (np.asarray(rail, float) - 1.05) / 0.30, (np.asarray(temp, float) - 42.5) / 82.5


def design(terms, rail, temp):
    x, y = scaled(rail, temp)
    return np.stack([x**i * y**j for i, j in terms], axis=-1)


def is_held_out(rail):
    return abs(float(rail) - HELD_OUT_RAIL) < 1e-6


def normal_tail(z):
    """Probability that a standard normal variable exceeds z."""
    return 0.5 * math.erfc(z / math.sqrt(2))


# LEAST-SQUARES SURFACES

@dataclass
class Surface:
    name: str
    terms: tuple
    coefficients: tuple
    rms: float  # residual over the fit points, in the unit of the fitted value

    def __call__(self, rail, temp):
        return design(self.terms, rail, temp) @ np.asarray(self.coefficients)

    def to_json(self):
        return {"terms": [list(term) for term in self.terms], "coefficients": list(self.coefficients),
                "rms": self.rms}

    @classmethod
    def from_json(cls, name, entry):
        terms = tuple(tuple(int(power) for power in term) for term in entry["terms"])
        if terms != TERMS[name]:
            raise ModelError(f"{name}: terms {terms} differ from the model's {TERMS[name]}")
        coefficients = tuple(float(value) for value in entry["coefficients"])
        if len(coefficients) != len(terms) or not all(math.isfinite(value) for value in coefficients):
            raise ModelError(f"{name}: {len(coefficients)} coefficients for {len(terms)} terms")
        return cls(name, terms, coefficients, float(entry["rms"]))


def fit_surface(name, rails, temps, values):
    """Least-squares polynomial in rail and temperature through the given points.

    The fitted form follows "Modeling and Optimization Techniques for Yield-Aware SRAM Post-Silicon
    Tuning", Section IV-A: a low-order polynomial of the tuning knobs for each statistic.
    """
    rails, temps, values = (np.asarray(column, float) for column in (rails, temps, values))
    if any(is_held_out(rail) for rail in rails):
        raise ModelError(f"{name}: the held-out rail of {HELD_OUT_RAIL} V reached the fit")
    terms = TERMS[name]
    if len(values) < 2 * len(terms):
        raise ModelError(f"{name}: {len(values)} points for {len(terms)} terms")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: non-finite values")
    matrix = design(terms, rails, temps)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = matrix @ coefficients - values
    return Surface(name, terms, tuple(float(c) for c in coefficients), float(np.sqrt(np.mean(residual**2))))


# STATISTICS OF ONE GRID POINT

def point_statistics(point):
    """Mean and sigma of both SNMs (mV) and the log of the mean leakages (A) at one grid point."""
    read = np.asarray(point["read_snm_mv"], float)
    hold = np.asarray(point["hold_snm_mv"], float)
    cell = np.asarray(point["cell_leak_a"], float)
    header = np.asarray(point["header_leak_a"], float)
    for name, values in (("read_snm_mv", read), ("hold_snm_mv", hold), ("cell_leak_a", cell),
                         ("header_leak_a", header)):
        if len(values) < 3 or not np.all(np.isfinite(values)):
            raise ModelError(f"point {point['rail']} V {point['temp']} C: {name} needs three finite samples")
    if cell.mean() <= 0 or header.mean() <= 0:
        raise ModelError(f"point {point['rail']} V {point['temp']} C: leakage is not positive")
    return {
        "read_mean": read.mean(), "read_sigma": read.std(ddof=1),
        "hold_mean": hold.mean(), "hold_sigma": hold.std(ddof=1),
        "log_cell_leak": math.log(cell.mean()), "log_header_leak": math.log(header.mean()),
    }


# THE MODEL

class MarginModel:
    def __init__(self, surfaces):
        missing = [name for name in TERMS if name not in surfaces]
        if missing:
            raise ModelError(f"no fit for {', '.join(missing)}")
        self.surfaces = surfaces

    @classmethod
    def fit(cls, points):
        """Fit every surface to the grid points, leaving the held-out rail out."""
        fitted = [point for point in points if not is_held_out(point["rail"])]
        found = sorted((round(point["rail"], 6), round(point["temp"], 6)) for point in fitted)
        if found != sorted((rail, temp) for rail in FIT_RAILS for temp in TEMPS):
            raise ModelError("the fit needs every rail of the grid at every temperature, once")
        rails = [point["rail"] for point in fitted]
        temps = [point["temp"] for point in fitted]
        statistics = [point_statistics(point) for point in fitted]
        surfaces = {name: fit_surface(name, rails, temps, [row[name] for row in statistics]) for name in TERMS}
        return cls(surfaces)

    # SNM
    def read_mean(self, rail, temp):
        return float(self.surfaces["read_mean"](rail, temp))

    def read_sigma(self, rail, temp):
        return float(self.surfaces["read_sigma"](rail, temp))

    def hold_mean(self, rail, temp):
        return float(self.surfaces["hold_mean"](rail, temp))

    def hold_sigma(self, rail, temp):
        return float(self.surfaces["hold_sigma"](rail, temp))

    # YIELD
    def cell_fail(self, rail, temp):
        """Probability that a cell misses the read or the hold floor.

        Each margin is Gaussian ("Modeling and Optimization Techniques for Yield-Aware SRAM Post-Silicon
        Tuning", Section III-A). The two are taken as independent, which for their positive correlation
        slightly overstates the failure.
        """
        read_sigma, hold_sigma = self.read_sigma(rail, temp), self.hold_sigma(rail, temp)
        if read_sigma <= 0 or hold_sigma <= 0:
            raise ModelError(f"sigma fit is not positive at {rail} V {temp} C")
        read_fail = normal_tail((self.read_mean(rail, temp) - READ_FLOOR_MV) / read_sigma)
        hold_fail = normal_tail((self.hold_mean(rail, temp) - HOLD_FLOOR_MV) / hold_sigma)
        return read_fail + hold_fail - read_fail * hold_fail

    def cell_pass(self, rail, temp):
        return 1 - self.cell_fail(rail, temp)

    def partition_yield(self, rail, temp, cells=CELLS_PER_PARTITION):
        return math.exp(cells * math.log1p(-self.cell_fail(rail, temp)))

    def partition_fail(self, rail, temp, cells=CELLS_PER_PARTITION):
        """1 - partition_yield, without the rounding of a yield near 1."""
        return -math.expm1(cells * math.log1p(-self.cell_fail(rail, temp)))

    # LEAKAGE
    def cell_leak_a(self, rail, temp):
        return float(np.exp(self.surfaces["log_cell_leak"](rail, temp)))

    def header_leak_a(self, rail, temp):
        return float(np.exp(self.surfaces["log_header_leak"](rail, temp)))

    def array_standby_a(self, rail, temp, cells=ARRAY_CELLS, headers=ARRAY_HEADERS):
        """Every partition on the rail, VDD one drop above it."""
        return cells * self.cell_leak_a(rail, temp) + headers * self.header_leak_a(rail, temp)

    # STORAGE
    def to_json(self):
        return {name: surface.to_json() for name, surface in self.surfaces.items()}

    @classmethod
    def from_json(cls, entry):
        try:
            return cls({name: Surface.from_json(name, entry[name]) for name in TERMS})
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"unreadable fit: {error!r}") from error


def load(path):
    """Model and the whole record of one model.json."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from error
    if not isinstance(record, dict) or "fit" not in record:
        raise ModelError(f"{path}: no fit")
    return MarginModel.from_json(record["fit"]), record
