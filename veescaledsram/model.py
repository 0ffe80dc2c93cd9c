import math
from dataclasses import dataclass

ARRAY_BITS = 256

# phase-chain steps: four an access in either mode, one each idle cycle
STEPS_PER_ACCESS = 4
STEPS_PER_IDLE_CYCLE = 1

# beyond this many sigmas 0.5 erfc(x / sqrt 2) leaves double precision
TAIL_SERIES_FROM = 37.0

# P_bit is given as a number only while the 95% interval of log10 P_bit, from the sampling error
# of the population's mean and sigma, spans at most a decade either side
CONFIDENCE_SIGMAS = 1.96
DECADES = 1.0

# 500 normal draws put their worst instance beyond 4.5 sigma in 0.2% of populations, so a part
# that does has a heavier tail than normal, and its tail gives neither a figure nor a bound
HEAVY_TAIL_SIGMAS = 4.5

# the cells' supply in retention, the lowest with a hold margin of 100 mV at every corner
RETENTION_SUPPLY = 0.45


class ModelError(ValueError):
    pass


# read delay

@dataclass
class ReadParameters:
    t_control: float      # s, clock pin to the far read wordline
    c_rbl: float          # F, read bitline with its devices
    v_trip: float         # V, sense stage trip point
    i_read: float         # A, read stack of one cell at rbl = v_trip
    i_keeper: float       # A, half keeper at rbl = v_trip with sout low
    t_sense: float        # s, rbl at v_trip to sout at vdd / 2
    vdd: float


def net_read_current(p):
    return p.i_read - p.i_keeper


def bitline_time(p):
    current = net_read_current(p)
    if current <= 0:
        raise ModelError(f"the keeper ({p.i_keeper:.3g} A) matches or beats the read stack "
                         f"({p.i_read:.3g} A), so rbl never reaches the trip point")
    if not 0 < p.v_trip < p.vdd:
        raise ModelError(f"trip point {p.v_trip:.3f} V lies outside 0 to {p.vdd:.3f} V")
    return p.c_rbl * (p.vdd - p.v_trip) / current


def read_delay(p):
    return p.t_control + bitline_time(p) + p.t_sense


def error_percent(model, reference):
    if reference <= 0:
        raise ModelError(f"reference {reference} is not a delay")
    return 100.0 * abs(model - reference) / reference


# margins and bit-failure probability

def log_normal_tail(x):
    """log Phi(-x), the natural log of the normal tail beyond x sigma."""
    if x < TAIL_SERIES_FROM:
        return math.log(0.5 * math.erfc(x / math.sqrt(2.0)))
    # asymptotic series of Mills' ratio
    series = 1.0 - 1.0 / x**2 + 3.0 / x**4 - 15.0 / x**6
    return -0.5 * x * x - math.log(x * math.sqrt(2.0 * math.pi)) + math.log(series)


def log_bit_failure(mean, sigma):
    """log P_bit for a margin of normal mean and sigma failing below zero."""
    if sigma <= 0:
        raise ModelError(f"sigma {sigma} is not a spread")
    return log_normal_tail(mean / sigma)


def log_array_failure(log_p_bit, bits=ARRAY_BITS):
    """log of 1 - (1 - P_bit)^bits, kept in logarithms."""
    if log_p_bit > 0:
        raise ModelError(f"log P_bit {log_p_bit} is above zero")
    if log_p_bit == 0:
        return 0.0
    if log_p_bit < -700:
        # P_bit under 1e-304: 1 - (1 - p)^n is n p to double precision
        return math.log(bits) + log_p_bit
    return math.log(-math.expm1(bits * math.log1p(-math.exp(log_p_bit))))


def array_failure(p_bit, bits=ARRAY_BITS):
    return -math.expm1(bits * math.log1p(-p_bit))


def tail_slope(x):
    """-d log Phi(-x) / dx, the inverse Mills ratio phi(x) / Phi(-x)."""
    return math.exp(-0.5 * x * x - 0.5 * math.log(2.0 * math.pi) - log_normal_tail(x))


def log10_spread(ratio, count):
    """Half-width in decades of the 95% interval of log10 P_bit at mean / sigma = ratio.

    The estimate of mean / sigma from count normal samples has a variance of
    1 / count + ratio^2 / (2 (count - 1)).
    """
    if count < 3:
        raise ModelError(f"a population of {count} gives no spread")
    error = math.sqrt(1.0 / count + ratio * ratio / (2.0 * (count - 1)))
    return CONFIDENCE_SIGMAS * tail_slope(ratio) * error / math.log(10.0)


def sigma_limit(count):
    """Largest mean / sigma at which P_bit of a population of count is given as a number."""
    low, high = 0.0, TAIL_SERIES_FROM
    if log10_spread(low, count) > DECADES:
        raise ModelError(f"a population of {count} is too small for any P_bit")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if log10_spread(middle, count) > DECADES:
            high = middle
        else:
            low = middle
    return low


def heavy_tail(mean, sigma, worst):
    """True where the worst instance lies too far below the mean for a normal population."""
    if not sigma > 0:
        raise ModelError(f"sigma {sigma} is not a spread")
    return (mean - worst) / sigma > HEAVY_TAIL_SIGMAS


@dataclass
class Failure:
    """Natural logs of P_bit and P_array, or of their upper bounds where below is set."""

    log_bit: float
    log_array: float
    below: bool


def bounded_failure(parts, count):
    """P_bit and P_array of a margin that fails when any of its parts falls below zero.

    parts holds the (mean, sigma) of each part over a population of count, such as the two lobes
    of a hold square. P_bit is the sum of the parts' normal tails, clipped at 1. A part beyond
    sigma_limit(count) adds the tail at the limit in place of its own, which at most doubles the
    tail of a part within it, and P_bit is a bound where every part lies beyond.
    """
    if not parts:
        raise ModelError("a margin of no parts")
    limit = sigma_limit(count)
    tails, beyond = [], 0
    for mean, sigma in parts:
        if not sigma > 0:
            raise ModelError(f"sigma {sigma} is not a spread")
        ratio = mean / sigma
        if ratio > limit:
            ratio, beyond = limit, beyond + 1
        tails.append(log_normal_tail(ratio))
    below = beyond == len(parts)
    top = max(tails)
    log_bit = min(0.0, top + math.log(sum(math.exp(tail - top) for tail in tails)))
    return Failure(log_bit, log_array_failure(log_bit), below)


# leakage

@dataclass
class Leakage:
    """A current following I(T) = I0 exp((T - T0) / T_s), from two temperatures."""

    i0: float
    t0: float
    t_s: float

    @classmethod
    def from_two(cls, t0, i0, t1, i1):
        if i0 <= 0 or i1 <= 0 or t0 == t1:
            raise ModelError(f"leakage {i0:.3g} A at {t0} C and {i1:.3g} A at {t1} C gives no exponential")
        return cls(i0, t0, (t1 - t0) / math.log(i1 / i0))

    def at(self, temp):
        return self.i0 * math.exp((temp - self.t0) / self.t_s)


@dataclass
class CurvedLeakage:
    """A current whose logarithm is a quadratic in temperature,
    ln I(T) = ln I0 + slope (T - T0) + curve (T - T0)^2, through three temperatures."""

    i0: float
    t0: float
    slope: float
    curve: float

    @classmethod
    def from_three(cls, points):
        (t0, i0), (t1, i1), (t2, i2) = sorted(points)
        if min(i0, i1, i2) <= 0 or not t0 < t1 < t2:
            raise ModelError(f"leakage {i0:.3g}, {i1:.3g} and {i2:.3g} A at {t0}, {t1} and {t2} C gives no exponential")
        low = math.log(i1 / i0) / (t1 - t0)
        high = math.log(i2 / i1) / (t2 - t1)
        curve = (high - low) / (t2 - t0)
        return cls(i0, t0, low - curve * (t1 - t0), curve)

    def at(self, temp):
        offset = temp - self.t0
        return self.i0 * math.exp(self.slope * offset + self.curve * offset**2)

    def t_s(self, temp):
        """Temperature rise that multiplies the current by e, at temp."""
        return 1.0 / (self.slope + 2.0 * self.curve * (temp - self.t0))


def standby_current(cell_zero, cell_one, periphery, temp, ones=ARRAY_BITS // 2, bits=ARRAY_BITS):
    """256 I_cell(data) + I_periphery at temp, with ones cells storing 1."""
    if not 0 <= ones <= bits:
        raise ModelError(f"{ones} ones in {bits} bits")
    return ones * cell_one.at(temp) + (bits - ones) * cell_zero.at(temp) + periphery.at(temp)


def worst_standby_current(cell_zero, cell_one, periphery, temp, bits=ARRAY_BITS):
    worse = max(cell_zero.at(temp), cell_one.at(temp))
    return bits * worse + periphery.at(temp)


def retention_current(cell_zero, cell_one, temp, ones=None, bits=ARRAY_BITS):
    """vddr current of the cells alone with vdd off, ones cells storing 1, or every cell storing
    the leakier value if ones is None."""
    if ones is None:
        return bits * max(cell_zero.at(temp), cell_one.at(temp))
    if not 0 <= ones <= bits:
        raise ModelError(f"{ones} ones in {bits} bits")
    return ones * cell_one.at(temp) + (bits - ones) * cell_zero.at(temp)


# energy

@dataclass
class Energy:
    clock: float    # J, the clock that runs every cycle
    step: float     # J, one step of the phase chain
    write: float    # J, a write less its clock and chain
    read: float     # J, a read less its clock and chain


def access_energy(e, cycles, operation):
    own = {"write": e.write, "read": e.read}
    if operation not in own:
        raise ModelError(f"operation {operation!r} is neither write nor read")
    return e.clock * cycles + e.step * STEPS_PER_ACCESS + own[operation]


def idle_cycle_energy(e):
    return e.clock + e.step * STEPS_PER_IDLE_CYCLE


def supply_current(e, vdd, cycles, period, leakage):
    """Mean current of back-to-back accesses, alternating write and read, each cycles clock periods long."""
    mean = 0.5 * (access_energy(e, cycles, "write") + access_energy(e, cycles, "read"))
    return mean / (vdd * cycles * period) + leakage
