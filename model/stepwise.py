import math
from dataclasses import dataclass

import numpy


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Cycle:
    """One steady-state cycle, voltages in VDDIO, charge in C_L*VDDIO, energy in C_L*VDDIO^2."""

    levels: int
    ratio: float
    order: tuple
    after_rise: tuple
    after_fall: tuple
    pad: tuple
    steps: tuple
    misses: tuple
    losses: tuple
    supply_share: float
    supply_energy: float


def check_levels(levels):
    if isinstance(levels, bool) or not isinstance(levels, int):
        raise ModelError(f"levels must be a whole number, not {levels!r}")
    if levels < 1:
        raise ModelError(f"levels must be 1 or more, not {levels}")
    return levels


def check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or math.isnan(ratio):
        raise ModelError(f"tank ratio must be a number, not {ratio!r}")
    if ratio <= 0:
        raise ModelError(f"tank ratio must be above 0, not {ratio}")
    return float(ratio)


def step_order(levels):
    """The level each step connects, rising sweep first: 1..N, then N-1..0."""
    check_levels(levels)
    return tuple(range(1, levels + 1)) + tuple(range(levels - 1, -1, -1))


def closed_form(levels, ratio):
    """After-rise and after-fall tank levels and the supply share with complete settling."""
    n = check_levels(levels)
    c = check_ratio(ratio)
    if math.isinf(c):
        even = tuple(i / n for i in range(1, n))
        return even, even, 1 / n
    rise = tuple(c * i / (n * c + 1) for i in range(1, n))
    fall = tuple((c * i + 1) / (n * c + 1) for i in range(1, n))
    return rise, fall, (c + 1) / (n * c + 1)


def residual(resistance, load, ratio, step_time, rail=False):
    """Fraction of a step's starting gap left after step_time through one switch.

    A tank step settles with the series capacitance of load and tank, a rail step with the load alone."""
    for name, value in (("resistance", resistance), ("load", load), ("step time", step_time)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or math.isinf(value):
            raise ModelError(f"{name} must be a positive number, not {value!r}")
    c = check_ratio(ratio)
    series = load if rail or math.isinf(c) else load * c / (1 + c)
    return math.exp(-step_time / (resistance * series))


def check_residuals(residuals, count):
    if residuals is None:
        return (0.0,) * count
    values = tuple(residuals)
    if len(values) != count:
        raise ModelError(f"{count} step residuals needed, not {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 1:
            raise ModelError(f"a step residual must be at least 0 and below 1, not {value!r}")
    return values


def run_cycle(state, levels, ratio, residuals):
    """Apply one cycle to (pad, tank 1..N-1) and return the new state with what each step did."""
    pad, tanks = state[0], list(state[1:])
    ideal = math.isinf(ratio)
    pads, misses, losses = [], [], []
    supply = 0.0
    rise = None
    for step, (level, left) in enumerate(zip(step_order(levels), residuals)):
        if level in (0, levels) or ideal:
            source = level / levels
            gap = pad - source
            moved = (1 - left) * gap
            if level == levels:
                supply -= moved
            pad -= moved
            losses.append(0.5 * (gap * gap - (left * gap) ** 2))
            misses.append(abs(pad - source) * levels)
        else:
            tank = tanks[level - 1]
            gap = pad - tank
            moved = (1 - left) * gap
            pad -= moved * ratio / (1 + ratio)
            tank += moved / (1 + ratio)
            tanks[level - 1] = tank
            losses.append(0.5 * ratio / (1 + ratio) * (gap * gap - (left * gap) ** 2))
            misses.append(abs(pad - tank) * levels)
        pads.append(pad)
        if step == levels - 1:
            rise = tuple(tanks)
    return (pad, *tanks), rise, pads, misses, losses, supply


def steady_state(levels, ratio, residuals=None):
    """The periodic cycle of the stepwise driver with tank ratio C_T/C_L.

    The cycle map is affine in (pad, tanks) after the ground step, so its fixed point is solved directly."""
    n = check_levels(levels)
    c = check_ratio(ratio)
    left = check_residuals(residuals, 2 * n)

    # ideal sources hold their levels, so only the pad is unknown
    fixed = tuple(i / n for i in range(1, n)) if math.isinf(c) else None
    size = 1 if fixed is not None else n

    def advance(state):
        full = (state[0], *fixed) if fixed is not None else tuple(state)
        return numpy.array(run_cycle(full, n, c, left)[0][:size])

    offset = advance(numpy.zeros(size))
    matrix = numpy.column_stack([advance(column) - offset for column in numpy.eye(size)])
    try:
        state = numpy.linalg.solve(numpy.eye(size) - matrix, offset)
    except numpy.linalg.LinAlgError:
        raise ModelError("no steady state: a step never moves charge") from None

    start = (float(state[0]), *fixed) if fixed is not None else tuple(float(value) for value in state)
    end, rise, pads, misses, losses, supply = run_cycle(start, n, c, left)
    previous = start[0]
    steps = []
    for pad in pads:
        steps.append(pad - previous)
        previous = pad
    return Cycle(
        levels=n, ratio=c, order=step_order(n),
        after_rise=tuple(float(v) for v in rise), after_fall=tuple(float(v) for v in end[1:]),
        pad=tuple(pads), steps=tuple(steps), misses=tuple(misses), losses=tuple(losses),
        supply_share=supply, supply_energy=supply,
    )


def iterate(levels, ratio, start, cycles, residuals=None):
    """The tank levels after a count of cycles from a given start, for convergence runs."""
    n = check_levels(levels)
    c = check_ratio(ratio)
    left = check_residuals(residuals, 2 * n)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
        raise ModelError(f"cycles must be a whole number of 0 or more, not {cycles!r}")
    state = (0.0, *check_start(start, n))
    for _ in range(cycles):
        state = run_cycle(state, n, c, left)[0]
    return state[1:]


def check_start(start, levels):
    values = tuple(start)
    if len(values) != levels - 1:
        raise ModelError(f"{levels - 1} tank starting levels needed, not {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"a tank starting level must be a number, not {value!r}")
    return values


def worst_deviation(cycle):
    """Largest gap between a tank and its even level i/N, after a rise or a fall, in VDDIO."""
    n = cycle.levels
    gaps = [abs(value - (i + 1) / n)
            for levels in (cycle.after_rise, cycle.after_fall) for i, value in enumerate(levels)]
    return max(gaps, default=0.0)


def extra_loss(cycle):
    """Loss over the ideal C_L*VDDIO^2/N, as a fraction of it."""
    return cycle.supply_energy * cycle.levels - 1
