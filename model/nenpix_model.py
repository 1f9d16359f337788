import math
from dataclasses import dataclass, field

BOLTZMANN = 1.380649e-23  # J/K
CELSIUS_ZERO = 273.15
FULL_SCALE = 255

# CMIM MISMATCH
# The kit's cap_cmim draws its area term with a sigma of 1 % for 1 um2, scaled by 1/sqrt(area).
# Typical specific capacitance 1.5 fF/um2 and 0.04 fF/um of edge, from the same model card.
CMIM_AREA_SIGMA = 0.01  # relative, for 1 um2
CMIM_SPECIFIC = 1.5e-15  # F/um2
CMIM_EDGE = 0.04e-15  # F/um
CMIM_UNIT = (2.0, 2.0)  # um, the one unit of both arrays
CMIM_UNITS = {"low": 2, "bright": 11}  # units on the node in each range


# The bright range's photodiode node leads its added capacitor through the range switch, so the
# comparator sees the crossing R_on x C_add early. That lag is a constant time over the range's
# currents and is carried in the bright range's release time.
@dataclass
class Range:
    capacitance: float  # F over the swing, comparator input charge included
    release_time: float  # s from the fall of st_int to the start of the ramp (see below)
    release_step: float  # V above vc once the reset switch is off
    leakage: float  # A that discharges the node beside the photocurrent, mean over the swing
    leakage_top: float = 0.0  # A at the top of the swing, from the dark pixel


@dataclass
class Comparator:
    offset: float  # V, the node trips at vref - offset
    delay_reference: float  # s at an input slope of 100 mV/us
    delay_per_decade: float  # s that the delay falls for each tenfold steeper input
    offset_sigma: float = 0.0  # V
    noise: float = 0.0  # V rms at the input, a .noise estimate
    input_charge: float = 0.0  # C taken over the swing, part of each range's capacitance


@dataclass
class Pixel:
    vc: float
    vref: float
    clock_period: float
    temperature: float  # C
    ranges: dict = field(default_factory=dict)
    comparator: Comparator = None


# CONVERSION

def swing(pixel, name):
    """Node travel from its released level to the comparator's trip point."""
    node = pixel.ranges[name]
    return pixel.vc + node.release_step - (pixel.vref - pixel.comparator.offset)


def slope(pixel, name, current):
    node = pixel.ranges[name]
    return (current + node.leakage) / node.capacitance


def ramp_time(pixel, name, current):
    node = pixel.ranges[name]
    return node.capacitance * swing(pixel, name) / (current + node.leakage)


REFERENCE_SLOPE = 1e5  # V/s


def delay(comparator, input_slope):
    """Comparator delay for a ramp that falls through the trip point at input_slope (V/s). Stage one
    rests at vdd and has to be pulled down by the pair, so a slower ramp trips later; over the
    range's slopes the delay follows the log of the slope within a few ns."""
    return comparator.delay_reference - comparator.delay_per_decade * math.log10(input_slope / REFERENCE_SLOPE)


def trip_time(pixel, name, current):
    node = pixel.ranges[name]
    return (node.release_time + ramp_time(pixel, name, current)
            + delay(pixel.comparator, slope(pixel, name, current)))


def code(pixel, name, current):
    """The bus advances on each rising edge from half a period after the start, so the trip time
    rounds to the nearest count."""
    count = math.floor(trip_time(pixel, name, current) / pixel.clock_period + 0.5)
    return min(max(count, 0), FULL_SCALE)


def gain(pixel, name):
    """Nominal a of code = a / I + b."""
    node = pixel.ranges[name]
    return node.capacitance * swing(pixel, name) / pixel.clock_period


def range_ratio(pixel):
    return gain(pixel, "bright") / gain(pixel, "low")


# FIXED-PATTERN AND TEMPORAL NOISE

def ktc_noise(capacitance, temperature):
    return math.sqrt(BOLTZMANN * (temperature + CELSIUS_ZERO) / capacitance)


def cmim_sigma(units):
    """Sigma of an array of equal cmim units, in F."""
    width, length = CMIM_UNIT
    unit = CMIM_SPECIFIC * width * length + CMIM_EDGE * 2 * (width + length)
    return math.sqrt(units) * unit * CMIM_AREA_SIGMA / math.sqrt(width * length)


def gain_spread(pixel, name):
    """Relative sigma of a from pixel to pixel: the trip offset moves the swing and the cmim
    mismatch moves C."""
    offset = pixel.comparator.offset_sigma / swing(pixel, name)
    capacitor = cmim_sigma(CMIM_UNITS[name]) / pixel.ranges[name].capacitance
    return math.hypot(offset, capacitor), offset, capacitor


def temporal_spread(pixel, name):
    """Relative sigma of one conversion's ramp: kTC left on the node at release and the
    comparator's input noise at the trip."""
    ktc = ktc_noise(pixel.ranges[name].capacitance, pixel.temperature) / swing(pixel, name)
    comparator = pixel.comparator.noise / swing(pixel, name)
    return math.hypot(ktc, comparator), ktc, comparator


# PARAMETERS FROM THE BLOCK RUNS

def line(xs, ys):
    """Least-squares intercept and slope of y = intercept + slope x, and the sum of squared residuals."""
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("a line needs two distinct abscissas")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    return intercept, slope, sum((y - intercept - slope * x) ** 2 for x, y in zip(xs, ys))


def node_from_ramps(lit, rest, levels):
    """One range's node from its lit pixels, given as (current, time at which the node crosses
    vref), and its dark pixel, given as (level at t_early, t_early, droop rate). Each crossing is
    t = release_time + C (vc + release_step - vref) / (I + leakage). The leakage that counts is its
    mean over the swing, and it is found as the value that puts three or more crossings on that
    curve. The dark pixel gives the release step and the leakage at the top of the swing."""
    vc, vref = levels
    currents = [current for current, _ in lit]
    if len(set(currents)) < 3 or min(currents) <= 0:
        raise ValueError("three lit pixels with distinct positive currents are needed")
    level_early, time_early, droop_rate = rest

    times = [time for _, time in lit]

    def crossings(leakage):
        return line([1 / (current + leakage) for current in currents], times)

    # Golden-section search for the leakage within a fifth of the dimmest current either way
    low, high = -0.2 * min(currents), 0.2 * min(currents)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if crossings(first)[2] < crossings(second)[2]:
            high = second
        else:
            low = first
    leakage = (low + high) / 2
    release_time, charge, _ = crossings(leakage)
    release_step = level_early + droop_rate * (time_early - release_time) - vc
    capacitance = charge / (vc + release_step - vref)
    if capacitance <= 0:
        raise ValueError(f"node capacitance is not positive: {capacitance:.3e} F")
    return Range(capacitance, release_time, release_step, leakage, capacitance * droop_rate)


def fit_delay(points):
    """Least-squares delay_reference and delay_per_decade through (slope, delay) points."""
    if len(points) < 2:
        raise ValueError("the delay needs at least two slopes")
    reference, slope, _ = line([math.log10(rate / REFERENCE_SLOPE) for rate, _ in points],
                               [value for _, value in points])
    return reference, -slope


def sigma(values):
    if len(values) < 2:
        raise ValueError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
