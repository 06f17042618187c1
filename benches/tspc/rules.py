"""Rules and figures of the TSPC load bench, apart from any simulation."""

import math


class RuleBroken(Exception):
    """A rule of the bench that the buffer, the register or the supply model breaks."""


# supply model
L_RAIL_H = 10e-9
R_RAIL_OHM = 0.5
CD_TOTAL_F = 2.25e-12
F0_WINDOW_MHZ = (700.0, 800.0)
CD_PER_CS = 4.0
CS_ESTIMATE_FACTOR = 1.5

# three series resistances between the buffer and the register's clock wire
SERIES_OHM = (0.0, 630.0, 1600.0)

# the data pattern of the fmax search and the 500 MHz run
PATTERN = "1101001110001010"

# fmax search: eight coarse frequencies from 1 to 20 GHz, then five bisection steps
COARSE_MHZ = tuple(round(1000.0 * 20.0 ** (step / 7)) for step in range(8))
BISECTIONS = 5


def ring_mhz(cd_farad, inductance=L_RAIL_H):
    """Resonance of Cd with both rails' inductance in series."""
    return 1e-6 / (2 * math.pi * math.sqrt(2 * inductance * cd_farad))


def bound_mv(vdd, cs_ff, cd_ff):
    """Eq. (8) of Larsson and Svensson: the charge-redistribution bound on the ground glitch."""
    return 1e3 * vdd * cs_ff / (2 * (cd_ff + cs_ff))


def check_supply(where, cs_ff, cd_ff, f0_mhz):
    low, high = F0_WINDOW_MHZ
    if not low <= f0_mhz <= high:
        raise RuleBroken(f"{where}: f0 {f0_mhz:.1f} MHz lies outside {low:g} to {high:g} MHz")
    if cd_ff < CD_PER_CS * cs_ff:
        raise RuleBroken(f"{where}: Cd {cd_ff:.1f} fF is under {CD_PER_CS:g} Cs ({CD_PER_CS * cs_ff:.1f} fF)")


def check_cs_estimate(where, cs_ff, cs_nodes_ff):
    if cs_ff <= 0 or cs_nodes_ff <= 0:
        raise RuleBroken(f"{where}: Cs {cs_ff:.1f} fF and its estimate {cs_nodes_ff:.1f} fF must both be positive")
    ratio = max(cs_ff, cs_nodes_ff) / min(cs_ff, cs_nodes_ff)
    if ratio > CS_ESTIMATE_FACTOR:
        raise RuleBroken(
            f"{where}: Cs {cs_ff:.1f} fF and its node estimate {cs_nodes_ff:.1f} fF differ by a factor of "
            f"{ratio:.2f}, more than {CS_ESTIMATE_FACTOR:g}")


def trend_ok(rise_ps, glitch_mv):
    """1 where the rise times grow strictly with the series resistance and the glitch falls strictly
    as the rise time grows, else 0. Both lists are in the order of SERIES_OHM."""
    if len(rise_ps) != len(SERIES_OHM) or len(glitch_mv) != len(SERIES_OHM):
        raise ValueError(f"the trend needs {len(SERIES_OHM)} rise times and glitches")
    rising = all(later > earlier for earlier, later in zip(rise_ps, rise_ps[1:]))
    falling = all(later < earlier for earlier, later in zip(glitch_mv, glitch_mv[1:]))
    return 1 if rising and falling else 0


def slope_ratio(rise_ps, fmax_mhz):
    """The rise time over two periods at fmax."""
    return rise_ps * fmax_mhz / 2e6


# fmax search

def bisection_mhz(passed, failed):
    return round((passed + failed) / 2, 1)


def fmax_from(results, where):
    """The highest passing frequency of a search, from {frequency: passed}.

    The search is void where the top coarse frequency passes, where nothing passes, or where a
    frequency passes above one that failed."""
    if not results:
        raise RuleBroken(f"{where}: the fmax search ran no frequency")
    frequencies = sorted(results)
    if results[frequencies[-1]] and frequencies[-1] >= COARSE_MHZ[-1]:
        raise RuleBroken(f"{where}: the top of the fmax search, {frequencies[-1]:g} MHz, passes")
    failed = [frequency for frequency in frequencies if not results[frequency]]
    passed = [frequency for frequency in frequencies if results[frequency]]
    if not passed:
        raise RuleBroken(f"{where}: no frequency of the fmax search passes, down to {frequencies[0]:g} MHz")
    if not failed:
        raise RuleBroken(f"{where}: the fmax search found no failing frequency up to {frequencies[-1]:g} MHz")
    if failed and max(passed) > min(failed):
        raise RuleBroken(
            f"{where}: the fmax search passes at {max(passed):g} MHz above a fail at {min(failed):g} MHz")
    return max(passed)


# bits of the shift register

def data_bit(cycle):
    """The data input's bit for the rising edge of the cycle, repeating PATTERN."""
    return int(PATTERN[cycle % len(PATTERN)])


def expected_outputs(initial, cycles):
    """The register's outputs after each of the cycles' rising edges.

    Every flip-flop inverts, so bit k takes the inverse of bit k - 1 (of the data input for the
    first) at each edge. The first list is the state before the first edge."""
    state = list(initial)
    states = [list(state)]
    for cycle in range(cycles):
        state = [1 - data_bit(cycle)] + [1 - bit for bit in state[:-1]]
        states.append(list(state))
    return states


def wrong_bits(samples, expected, checked_from=0):
    """(cycle, flip-flop) of every sample that differs from its expected bit, from the cycle given.

    samples[cycle][bit] is the output sampled before the cycle's rising edge, expected[cycle] the
    state it must hold; flip-flops are numbered from 1."""
    if len(samples) != len(expected):
        raise ValueError(f"{len(samples)} sampled cycles against {len(expected)} expected")
    if not 0 <= checked_from < len(samples):
        raise ValueError(f"no cycle to check from cycle {checked_from} of {len(samples)}")
    wrong = []
    for cycle in range(checked_from, len(samples)):
        if len(samples[cycle]) != len(expected[cycle]):
            raise ValueError(f"cycle {cycle}: {len(samples[cycle])} samples against {len(expected[cycle])} bits")
        for bit, (got, want) in enumerate(zip(samples[cycle], expected[cycle]), start=1):
            if got != want:
                wrong.append((cycle, bit))
    return wrong
