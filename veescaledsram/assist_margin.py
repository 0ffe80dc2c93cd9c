import math
import os
from dataclasses import dataclass

import numpy as np

from veescaledsram.butterfly import lobe_sides, write_margin
from veescaledsram.margins import INSTANCES, MarginError, Sweep, Volts, main, margins, report, run_deck, switch
from veescaledsram.wordline_level import LEVEL_INSTANCES, LEVEL_SIGMAS, population

# each margin takes the end of the level's spread that is worse for it, from as many drivers as
# the wordline_level bench, so that both print the same levels
DRIVER_INSTANCES = LEVEL_INSTANCES


def half_select(wwl):
    """A masked column during a write: wordline high, both write bitlines held at vdd."""
    return {"wwl": wwl, "rwl": 0, "wbl": 1, "wblb": 1, "rbl": 1}


def write_zero(wwl):
    return {"wwl": wwl, "rwl": 0, "wbl": 0, "wblb": 1, "rbl": 1}


def write_one(wwl):
    return {"wwl": wwl, "rwl": 0, "wbl": 1, "wblb": 0, "rbl": 1}


@dataclass
class Levels:
    """Write wordline levels in volts, and the driver population that gave them (count 0 for none)."""

    half_select: float
    write: float
    mean: float = math.nan
    sigma: float = math.nan
    count: int = 0


def check_level(name, value, vdd):
    if not 0 <= value <= vdd:
        raise MarginError(f"{name} is {value:.4g} V, outside 0 to {vdd:.4g} V")


def population_levels(values, vdd, count):
    """The smallest step (mean plus four sigma) for the half-selected cell and the largest (mean
    minus four sigma) for the write."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size != count or count < 3 or not np.all(np.isfinite(values)):
        raise MarginError(f"the driver population gave {values.size} levels, not {count} finite numbers")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    levels = Levels(mean + LEVEL_SIGMAS * sigma, mean - LEVEL_SIGMAS * sigma, mean, sigma, values.size)
    check_level("the half-selected wordline level", levels.half_select, vdd)
    check_level("the write wordline level", levels.write, vdd)
    return levels


def fixed_level(vdd):
    """One absolute wordline level from SIGNOFF_WWL_LEVEL (--at wwl_level=VOLTS), or None."""
    word = os.environ.get("SIGNOFF_WWL_LEVEL")
    if word is None:
        return None
    try:
        value = float(word)
    except ValueError:
        raise MarginError(f"SIGNOFF_WWL_LEVEL is {word!r}, not a voltage") from None
    check_level("SIGNOFF_WWL_LEVEL", value, vdd)
    return Levels(value, value)


def wordline_levels(setting):
    fixed = fixed_level(setting.vdd)
    if fixed is not None:
        print("wordline level taken from SIGNOFF_WWL_LEVEL, driver population not run")
        return fixed
    print(f"wordline levels taken from a population of {DRIVER_INSTANCES} wordline drivers")
    return population_levels(population(setting, DRIVER_INSTANCES), setting.vdd, DRIVER_INSTANCES)


def print_levels(levels):
    print(f"wwl_half_select_v = {levels.half_select:.4f}")
    print(f"wwl_write_v = {levels.write:.4f}")
    print(f"wwl_driver_instances = {levels.count}")
    if levels.count:
        print(f"wwl_driver_mean_v = {levels.mean:.4f}")
        print(f"wwl_driver_sigma_mv = {1e3 * levels.sigma:.3f}")


def assist_populations(setting, levels, write=True, count=INSTANCES, half=True):
    """Both lobes of every instance's half-selected butterfly with the assist and at the full
    wordline (None unless half), and its assisted write margins writing 0 and 1 (None unless
    write), in volts, one row an instance."""
    if not (half or write):
        raise MarginError("neither the half-selected nor the write populations were asked for")
    assisted, written = Volts(levels.half_select), Volts(levels.write)
    sweeps = []
    if half:
        sweeps += [
            Sweep("half_select_force_q", "q", half_select(assisted)),
            Sweep("half_select_force_qb", "qb", half_select(assisted)),
            Sweep("half_select_full_force_q", "q", half_select(1)),
            Sweep("half_select_full_force_qb", "qb", half_select(1)),
        ]
    if write:
        sweeps += [
            Sweep("assisted_write0_force_q", "q", write_zero(written)),
            Sweep("assisted_write0_force_qb", "qb", write_zero(written)),
            Sweep("assisted_write1_force_q", "q", write_one(written)),
            Sweep("assisted_write1_force_qb", "qb", write_one(written)),
        ]
    curves = run_deck("assist_margin", setting, sweeps, count)
    lobes = full = None
    if half:
        lobes = margins(curves, "half_select_force_q", "half_select_force_qb", setting.vdd, lobe_sides)
        full = margins(curves, "half_select_full_force_q", "half_select_full_force_qb", setting.vdd, lobe_sides)
    if not write:
        return lobes, full, None
    directions = np.column_stack([
        margins(curves, "assisted_write0_force_q", "assisted_write0_force_qb", setting.vdd, write_margin),
        margins(curves, "assisted_write1_force_q", "assisted_write1_force_qb", setting.vdd, write_margin),
    ])
    return lobes, full, directions


def assist_margin(setting):
    # half_select=0 or write_square=0 leaves out the sweeps that a row at that point does not judge
    half, write = switch("half_select"), switch("write_square")
    levels = wordline_levels(setting)
    lobes, full, directions = assist_populations(setting, levels, write, half=half)

    # the smaller lobe of each half-selected cell, and the worse direction of each write
    if half:
        report("half_select", "assist_instances", lobes.min(axis=1))
        report("half_select_full", None, full.min(axis=1))
    if write:
        report("assisted_wm", None if half else "assist_instances", directions.min(axis=1))
    print_levels(levels)


if __name__ == "__main__":
    main(assist_margin)
