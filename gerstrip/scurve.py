# S-curve fit

import math
from dataclasses import dataclass

import numpy as np

MIN_POINTS = 4
MAX_ITERATIONS = 100
MAX_HALVINGS = 40
TOLERANCE = 1e-10
Z_LIMIT = 30.0


class SCurveError(ValueError):
    pass


@dataclass
class SCurve:
    midpoint: float
    width: float
    midpoint_error: float
    width_error: float
    falling: bool
    pedestal: float
    points: int
    injections: int
    over_points: int
    excess_pulses: int

    @property
    def over_share(self):
        """Share of the points that counted more pulses than injections."""
        return self.over_points / self.points

    @property
    def excess_share(self):
        """Pulses beyond one per injection, per injection."""
        return self.excess_pulses / self.injections

    def probability(self, x):
        z = (np.asarray(x, dtype=float) - self.midpoint) / self.width
        return self.pedestal + (1 - self.pedestal) * normal_cdf(-z if self.falling else z)[0]


_erfc = np.vectorize(math.erfc, otypes=[float])


def normal_cdf(z):
    """Normal distribution function and its complement, each accurate in its own tail."""
    z = np.clip(np.asarray(z, dtype=float), -Z_LIMIT, Z_LIMIT)
    return 0.5 * _erfc(-z / math.sqrt(2)), 0.5 * _erfc(z / math.sqrt(2))


def normal_density(z):
    z = np.clip(np.asarray(z, dtype=float), -Z_LIMIT, Z_LIMIT)
    return np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)


def whole_numbers(name, values):
    if not np.all(np.isfinite(values)):
        raise SCurveError(f"{name} are not all finite")
    if np.any(values < 0):
        raise SCurveError(f"{name} are not all zero or positive")
    if np.any(values != np.rint(values)):
        raise SCurveError(f"{name} are not all whole numbers")


def check_inputs(x, counts, injections):
    try:
        x = np.asarray(x, dtype=float)
        counts = np.asarray(counts, dtype=float)
        injections = np.asarray(injections, dtype=float)
    except (TypeError, ValueError) as error:
        raise SCurveError(f"scan is not numeric: {error}") from None
    if x.ndim != 1 or counts.ndim != 1:
        raise SCurveError("scan points and counts must be one-dimensional")
    if x.size != counts.size:
        raise SCurveError(f"{x.size} scan points but {counts.size} counts")
    if injections.ndim == 0:
        injections = np.full(x.size, float(injections))
    if injections.shape != x.shape:
        raise SCurveError(f"{x.size} scan points but {injections.size} injection numbers")
    if x.size < MIN_POINTS:
        raise SCurveError(f"only {x.size} scan points, need {MIN_POINTS}")
    if not np.all(np.isfinite(x)):
        raise SCurveError("scan points are not all finite")
    whole_numbers("counts", counts)
    whole_numbers("injections", injections)
    if np.any(injections == 0):
        raise SCurveError("a scan point has zero injections")
    return x, counts, injections


def probit(x, hits, injections, pedestal):
    """Binomial maximum likelihood of P(hit) = c + (1 - c) Phi(a + b x), by Fisher scoring with step halving."""
    fraction = hits / injections
    signal = 1 - pedestal

    def log_likelihood(a, b):
        below, above = normal_cdf(a + b * x)
        with np.errstate(divide="ignore"):
            terms = hits * np.log(pedestal + signal * below) + (injections - hits) * np.log(signal * above)
        return float(np.sum(terms))

    # Start at the first crossing with a width of an eighth of the scan
    order = np.argsort(x, kind="stable")
    first = order[int(np.argmax(fraction[order] >= pedestal + signal / 2))]
    width = np.ptp(x) / 8
    b = 1 / width
    a = -x[first] * b
    likelihood = log_likelihood(a, b)

    design = np.column_stack([np.ones_like(x), x])
    for _ in range(MAX_ITERATIONS):
        z = a + b * x
        below, above = normal_cdf(z)
        probability = pedestal + signal * below
        density = signal * normal_density(z)
        weight = injections * density ** 2 / np.maximum(probability * signal * above, 1e-300)
        residual = (fraction - probability) / np.maximum(density, 1e-300)
        information = design.T @ (weight[:, None] * design)
        try:
            step = np.linalg.solve(information, design.T @ (weight * residual))
        except np.linalg.LinAlgError:
            raise SCurveError("the fit lost every point in the tails of the erf") from None

        # Halve the step until the likelihood does not fall
        scale = 1.0
        for _ in range(MAX_HALVINGS):
            trial = log_likelihood(a + scale * step[0], b + scale * step[1])
            if trial >= likelihood - 1e-12 * abs(likelihood):
                break
            scale /= 2
        else:
            raise SCurveError("the fit does not improve")
        a, b = a + scale * step[0], b + scale * step[1]
        likelihood = trial
        if abs(scale * step[0]) < TOLERANCE * (1 + abs(a)) and abs(scale * step[1]) < TOLERANCE * abs(b):
            return a, b, np.linalg.inv(information)
    raise SCurveError(f"the fit did not converge in {MAX_ITERATIONS} iterations")


def fit(x, counts, injections, falling=False, pedestal=0.0):
    """50 % point and width (sigma of the erf) of one channel's S-curve.

    x is the injected charge (rising S-curve) or the threshold (falling, with falling=True).
    injections is one number for every point or one per point. pedestal is the share of
    injections that fire on noise alone, measured without charge, and the 50 % point is that of
    the rest. The tester counts pulses, so a count can exceed its injections. Such a count is
    clipped to the injections for the fit and reported in over_points and excess_pulses.
    """
    x, counts, injections = check_inputs(x, counts, injections)
    if not 0 <= pedestal < 1:
        raise SCurveError(f"the pedestal must be from 0 to under 1, got {pedestal}")
    hits = np.minimum(counts, injections)
    fraction = hits / injections
    signal = (fraction - pedestal) / (1 - pedestal)

    if not np.any(signal < 0.5):
        raise SCurveError("no point below 50 %")
    if not np.any(signal > 0.5):
        raise SCurveError("no point above 50 %")

    # Turn a falling scan into a rising one
    sign = -1.0 if falling else 1.0
    rising_x = sign * x
    misses = injections - hits
    hit_mean = np.sum(hits * rising_x) / np.sum(hits)
    miss_mean = np.sum(misses * rising_x) / np.sum(misses)
    if hit_mean <= miss_mean:
        if falling:
            raise SCurveError("the S-curve rises, hits come at higher thresholds than misses")
        raise SCurveError("the S-curve falls, hits come at lower charge than misses")

    # A curve that jumps from no hits to all hits has no width to fit
    lowest_hit = np.min(rising_x[signal > 0])
    highest_miss = np.max(rising_x[misses > 0])
    if highest_miss <= lowest_hit:
        raise SCurveError("the S-curve jumps between two points, its width is not resolved")

    a, b, covariance = probit(rising_x, hits, injections, pedestal)
    if not b > 0:
        raise SCurveError(f"the fitted S-curve {'rises' if falling else 'falls'} (slope {b:.4g})")
    midpoint = -a / b
    width = 1 / b
    jacobian = np.array([[-1 / b, a / b ** 2], [0.0, -1 / b ** 2]])
    errors = np.sqrt(np.diag(jacobian @ covariance @ jacobian.T))
    if not np.min(rising_x) <= midpoint <= np.max(rising_x):
        raise SCurveError(f"the 50 % point {sign * midpoint:.4g} is outside the scan")

    return SCurve(
        midpoint=float(sign * midpoint),
        width=float(width),
        midpoint_error=float(errors[0]),
        width_error=float(errors[1]),
        falling=falling,
        pedestal=float(pedestal),
        points=int(x.size),
        injections=int(np.sum(injections)),
        over_points=int(np.count_nonzero(counts > injections)),
        excess_pulses=int(np.sum(counts - hits)),
    )
