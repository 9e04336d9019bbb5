# Co-planar grid sensor: induced currents and the photopeak line

import math
from dataclasses import dataclass

import numpy as np

from .measure import ELECTRON

THICKNESS = 0.7
BIAS = 1000.0
ELECTRON_MOBILITY = 1225.0
HOLE_MOBILITY = 100.0
HOLE_MU_TAU = 5e-5
ELECTRON_MU_TAUS = (3e-3, 6e-3, 1e-2, 3e-2)
NEAR_FIELD = 0.02
NEAR_FIELD_WIDE = 0.07
PAIRS = 142_700
ENERGY_KEV = 662.0
FANO = 0.1

# PWL sampling: position steps inside the near field, time steps elsewhere, and the
# half-width of the ramp that stands in for each step in current
NEAR_STEP = 1 / 40
NEAR_SPAN = 6
BULK_STEP = 2e-9
HOLE_STEP = 10e-9
HOLE_TAILS = 12
EDGE = 0.02e-9


class LineError(ValueError):
    pass


@dataclass(frozen=True)
class Sensor:
    mu_tau: float
    near_field: float = NEAR_FIELD
    hole_mu_tau: float = HOLE_MU_TAU
    pairs: int = PAIRS

    @property
    def field(self):
        return BIAS / THICKNESS

    @property
    def electron_speed(self):
        """Electron speed in thicknesses per second."""
        return ELECTRON_MOBILITY * self.field / THICKNESS

    @property
    def hole_speed(self):
        return HOLE_MOBILITY * self.field / THICKNESS

    @property
    def electron_life(self):
        return self.mu_tau / ELECTRON_MOBILITY

    @property
    def hole_life(self):
        return self.hole_mu_tau / HOLE_MOBILITY

    @property
    def reach(self):
        """Electron trapping length over the thickness, lambda / T."""
        return self.mu_tau * self.field / THICKNESS


def near(z, delta):
    """The grids' near-field term w(z), zero in the bulk and one at the anode."""
    return np.exp(-(1 - np.asarray(z, float)) / delta)


def weighting(z, delta):
    """(phi_c, phi_nc) at depth z, cathode at 0 and anode at 1."""
    w = near(z, delta)
    return z / 2 + w / 2, z / 2 - w / 2


def _charge(start, speed, life, delta, span, direction):
    """Charge induced on (c, nc) per carrier of one kind after drifting for span seconds.

    The carrier starts at depth start and moves at speed toward the anode
    (direction +1) or the cathode (-1), decaying with its trapping time life.
    """
    span = np.asarray(span, float)
    bulk = speed / 2 * life * (-np.expm1(-span / life))

    # the near-field term, integrated in closed form as one exponential in time
    rate = direction * speed / delta - 1 / life
    scale = speed / (2 * delta)
    head = -(1 - start) / delta
    if abs(rate * span.max(initial=0)) < 1e-9:
        field = scale * np.exp(head) * span
    else:
        field = scale * (np.exp(head + rate * span) - np.exp(head)) / rate
    return bulk + field, bulk - field


def _current(start, speed, life, delta, time, direction):
    """Current induced on (c, nc) per carrier at time after the start, with the carrier still moving."""
    position = start + direction * speed * time
    left = np.exp(-time / life)
    w = near(position, delta)
    return left * speed * (0.5 + w / (2 * delta)), left * speed * (0.5 - w / (2 * delta))


def transit(sensor, depth):
    """Times at which the electrons reach the anode and the holes the cathode."""
    return (1 - depth) / sensor.electron_speed, depth / sensor.hole_speed


def final_charge(sensor, depth):
    """Charge induced on (c, nc), in pairs, once every carrier has stopped."""
    electron_time, hole_time = transit(sensor, depth)
    electrons = _charge(depth, sensor.electron_speed, sensor.electron_life, sensor.near_field, electron_time, 1)
    if sensor.hole_mu_tau > 0:
        holes = _charge(depth, sensor.hole_speed, sensor.hole_life, sensor.near_field, hole_time, -1)
    else:
        holes = (0.0, 0.0)
    return tuple(float(sensor.pairs * (e + h)) for e, h in zip(electrons, holes))


def _samples(start, speed, life, delta, stop, direction, bulk_step):
    """Sample times for one carrier: fine in position near the anode, coarser in time elsewhere."""
    step = NEAR_STEP * delta / speed
    reach = NEAR_SPAN * delta / speed
    times = [np.arange(0, stop, bulk_step)]
    if direction > 0:
        times.append(stop - np.arange(0, min(reach, stop), step))
    elif 1 - start < NEAR_SPAN * delta:
        times.append(np.arange(0, min(reach, stop), step))
    times = np.concatenate(times)
    return times[(times >= 2 * EDGE) & (times <= stop - 2 * EDGE)]


def currents(sensor, depth):
    """PWL points (time from the interaction, current out of grid_c, out of grid_nc), in A.

    Electron-like charge is a positive current out of the grid. Each carrier's
    current starts and stops with a ramp from EDGE before to EDGE after, so that
    the PWL's charge matches the carrier's own.
    """
    if not 0 <= depth <= 1:
        raise LineError(f"depth {depth} lies outside the sensor")
    electron_time, hole_time = transit(sensor, depth)
    carriers = []
    if electron_time > 4 * EDGE:
        carriers.append((sensor.electron_speed, sensor.electron_life, electron_time, 1, BULK_STEP))
    if sensor.hole_mu_tau > 0:
        hole_stop = min(hole_time, HOLE_TAILS * sensor.hole_life)
        if hole_stop > 4 * EDGE:
            carriers.append((sensor.hole_speed, sensor.hole_life, hole_stop, -1, HOLE_STEP))
    if not carriers:
        raise LineError(f"no carrier moves from depth {depth}")

    # every carrier's samples on one time axis, with both sides of each start and stop
    parts = [np.array([-EDGE, EDGE])]
    for speed, life, stop, direction, step in carriers:
        parts += [_samples(depth, speed, life, sensor.near_field, stop, direction, step), np.array([stop - EDGE, stop + EDGE])]
    # whole picoseconds, so that near-equal samples of two carriers merge
    axis = np.unique(np.round(np.concatenate(parts), 12))

    # keep every ramp clear of the other carrier's samples
    clear = np.ones(len(axis), bool)
    for centre in [0.0, *(stop for _, _, stop, _, _ in carriers)]:
        clear &= np.abs(axis - centre) > EDGE * 0.99
    ramps = np.round(np.concatenate([parts[0], *parts[2::2]]), 12)
    axis = axis[clear | np.isin(axis, ramps)]
    total_c = np.zeros_like(axis)
    total_nc = np.zeros_like(axis)
    for speed, life, stop, direction, _ in carriers:
        live = (axis > 0) & (axis < stop)
        part_c, part_nc = _current(depth, speed, life, sensor.near_field, np.where(live, axis, 0.0), direction)
        total_c += np.where(live, part_c, 0.0)
        total_nc += np.where(live, part_nc, 0.0)
    charge = sensor.pairs * ELECTRON
    return axis, total_c * charge, total_nc * charge


def pwl_charge(time, current):
    """Charge of a PWL current, by the trapezoid rule."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    return float(np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2))


def expected_charge(sensor, depth):
    """Charge that the PWL stands for on (c, nc), in coulombs, holes cut at their tail."""
    electron_time, hole_time = transit(sensor, depth)
    electrons = _charge(depth, sensor.electron_speed, sensor.electron_life, sensor.near_field, electron_time, 1)
    holes = (0.0, 0.0)
    if sensor.hole_mu_tau > 0:
        holes = _charge(depth, sensor.hole_speed, sensor.hole_life, sensor.near_field, min(hole_time, HOLE_TAILS * sensor.hole_life), -1)
    return tuple(float(sensor.pairs * ELECTRON * (e + h)) for e, h in zip(electrons, holes))


def gain_optimum(reach):
    """First-order G of a flat line with w = 0 in the bulk, (lambda/T - 1)/(lambda/T + 1)."""
    return (reach - 1) / (reach + 1)


# the line

EVENTS = 20001
BINS_PER_SIGMA = 10
MAX_BINS = 200_000


@dataclass(frozen=True)
class Line:
    axis: np.ndarray
    density: np.ndarray
    fwhm: float
    low: float
    high: float
    centroid: float
    inside: float
    volts: float


def spread(depths, peaks, events=EVENTS):
    """Peaks of events uniform in depth, linear between the simulated depths."""
    depths, peaks = np.asarray(depths, float), np.asarray(peaks, float)
    if depths.ndim != 1 or depths.shape != peaks.shape or len(depths) < 2:
        raise LineError("the line needs two depths or more, with one peak each")
    if not (np.all(np.isfinite(depths)) and np.all(np.isfinite(peaks))):
        raise LineError("a depth or a peak is not finite")
    if np.any(np.diff(depths) <= 0):
        raise LineError("the depths do not rise")
    if depths[0] > 1e-9 or depths[-1] < 1 - 1e-9:
        raise LineError(f"the depths span {depths[0]:g} to {depths[-1]:g}, not the whole sensor")
    return np.interp(np.linspace(0, 1, events), depths, peaks)


def fwhm(axis, density):
    """(width, low, high) of the peak at the line's maximum, its half-maximum crossings interpolated."""
    axis, density = np.asarray(axis, float), np.asarray(density, float)
    if axis.ndim != 1 or axis.shape != density.shape or len(axis) < 3:
        raise LineError("the line needs three points or more on one axis")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(density))):
        raise LineError("the line holds a value that is not finite")
    if np.any(np.diff(axis) <= 0):
        raise LineError("the line's axis does not rise")
    top = int(np.argmax(density))
    half = density[top] / 2
    if not half > 0:
        raise LineError("the line is empty")
    below = np.flatnonzero(density[:top] < half)
    above = np.flatnonzero(density[top:] < half)
    if not len(below) or not len(above):
        raise LineError("the line does not fall to half its maximum on both sides")
    left = below[-1]
    right = top + above[0]

    def cross(first, second):
        fraction = (half - density[first]) / (density[second] - density[first])
        return axis[first] + fraction * (axis[second] - axis[first])

    low, high = cross(left, left + 1), cross(right - 1, right)
    return high - low, low, high


def line(peaks, sigma, scale=ENERGY_KEV):
    """The photopeak of events with these peaks, each blurred by a Gaussian of sigma (same unit).

    The axis is scaled so that the centroid inside the FWHM lies at scale.
    Returns a Line with the width in the scaled unit, the share of events inside the
    FWHM and the centroid in the peaks' own unit (volts).
    """
    peaks = np.asarray(peaks, float)
    if peaks.ndim != 1 or len(peaks) < 10 or not np.all(np.isfinite(peaks)):
        raise LineError("the line needs ten finite peaks or more")
    if not sigma >= 0 or not math.isfinite(sigma):
        raise LineError(f"sigma {sigma} is not a width")
    lowest, highest = float(peaks.min()), float(peaks.max())
    reach = max(highest - lowest, 1e-12 * max(abs(highest), 1e-30))
    width = max(sigma / BINS_PER_SIGMA, reach / MAX_BINS * 4)
    if sigma == 0:
        width = reach / 4000
    margin = 8 * sigma + 4 * width
    edges = np.arange(lowest - margin, highest + margin + width, width)
    counts, edges = np.histogram(peaks, edges)
    density = counts / (len(peaks) * width)
    axis = (edges[1:] + edges[:-1]) / 2
    if sigma > 0:
        span = int(math.ceil(6 * sigma / width))
        offsets = np.arange(-span, span + 1) * width
        kernel = np.exp(-0.5 * (offsets / sigma) ** 2)
        density = np.convolve(density, kernel / kernel.sum(), mode="same")

    # width, centroid and share inside, the edge bins cut at the crossings
    full, low, high = fwhm(axis, density)
    inside = (axis > low) & (axis < high)
    points = np.concatenate([[low], axis[inside], [high]])
    values = np.interp(points, axis, density)
    share = float(np.trapezoid(values, points))
    if not share > 0:
        raise LineError("the FWHM holds no events")
    centroid = float(np.trapezoid(values * points, points) / share)
    if not centroid > 0:
        raise LineError(f"the line's centroid {centroid:g} is not positive")
    ratio = scale / centroid
    return Line(axis * ratio, density / ratio, full * ratio, low * ratio, high * ratio, scale, share, centroid)


def fano_sigma(amplitude, pairs=PAIRS):
    """Fano spread of a peak of this amplitude, in its own unit."""
    return abs(amplitude) * math.sqrt(FANO / pairs)
