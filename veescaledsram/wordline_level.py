import re

import numpy as np

from veescaledsram.margins import LOG_FAILURES, MarginError, main, run_ngspice
from veescaledsram.spice_table import read_table

# the level's sigma is under 2 mV, so the 5% sampling error of sigma from 200 drivers moves the
# four-sigma bounds by under 0.4 mV, while 500 would cost 2.5 times the run
LEVEL_INSTANCES = 200
LEVEL_SIGMAS = 4

# ngspice falls back to a transient when the operating point fails, and says so only in a note
FALLBACK = re.compile(r"transient op", re.IGNORECASE)


def population_deck(title, setting, count):
    """Every driver selected with underdrive high, then again with underdrive low."""
    lines = [
        f"* {title}",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        "",
        "vdd vdd 0 {vdd}",
        "vselect select 0 {vdd}",
        "vunderdrive underdrive 0 {vdd}",
        "",
    ]
    lines += [f"x{index} select select 0 0 0 underdrive wwl{index} rwl{index} vdd 0 wordline_driver"
              for index in range(count)]

    levels = " ".join(f"v(wwl{index})" for index in range(count))
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {levels} vdd#branch",
        "op",
        f"wrdata wordline_level.txt {levels} vdd#branch",
        "alter vunderdrive dc = 0",
        "op",
        "wrdata wordline_idle.txt vdd#branch",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_point(path, names):
    """The one row of an operating point that wrdata wrote, by name.

    An operating point has no scale of its own, so ngspice writes its first vector in front of the
    named columns as one, under that vector's bare name.
    """
    found, table = read_table(path, MarginError)
    if found[1:] != names:
        raise MarginError(f"{path.name} holds {len(found) - 1} columns or misnamed ones, "
                          f"not {names[0]} to {names[-1]}")
    if table.shape != (1, len(found)):
        raise MarginError(f"{path.name} holds {table.shape[0]} rows of {table.shape[1]} numbers, "
                          f"not one row of {len(found)}")
    if not np.all(np.isfinite(table)):
        raise MarginError(f"{path.name} holds a value that is not a finite number")
    return table[0, 1:]


def run_population(setting, count):
    """Each driver's level and the supply current of all of them in volts and amperes, with
    underdrive high and then low."""
    deck = setting.folder / "wordline_level.sp"
    log = setting.folder / "wordline_level.log"
    deck.write_text(population_deck("wordline level", setting, count))
    for name in ("wordline_level.txt", "wordline_idle.txt"):
        (setting.folder / name).unlink(missing_ok=True)

    run_ngspice(deck, log, (LOG_FAILURES, FALLBACK))

    levels = [f"v(wwl{index})" for index in range(count)]
    active = read_point(setting.folder / "wordline_level.txt", levels + ["vdd#branch"])
    idle = read_point(setting.folder / "wordline_idle.txt", ["vdd#branch"])

    # a source's current flows into its positive node, so the supply's own is negative
    return active[:-1], -active[-1], -idle[0]


def population(setting, count=LEVEL_INSTANCES):
    """Steady write wordline level of each driver of one mismatch population, in volts."""
    levels, _, _ = run_population(setting, count)
    return levels


def statistics(levels, vdd, count):
    """Mean and sigma of the levels in volts, checked against the count and the rails."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size != count or not np.all(np.isfinite(levels)):
        raise MarginError(f"{levels.size} finite levels came back, {count} expected")
    if levels.min() < 0 or levels.max() > vdd:
        raise MarginError(f"levels run from {levels.min():.4g} to {levels.max():.4g} V, "
                          f"outside 0 to {vdd:.4g} V")
    return float(levels.mean()), float(levels.std(ddof=1))


def wordline_level(setting):
    levels, current, idle = run_population(setting, LEVEL_INSTANCES)
    mean, sigma = statistics(levels, setting.vdd, LEVEL_INSTANCES)
    if not idle >= 0:
        raise MarginError(f"the idle population delivers {idle:.4g} A to the supply")

    print(f"wwl_level_mean_v = {mean:.4f}")
    print(f"wwl_level_sigma_mv = {1e3 * sigma:.3f}")
    print(f"wwl_level_high_v = {mean + LEVEL_SIGMAS * sigma:.4f}")
    print(f"wwl_level_low_v = {mean - LEVEL_SIGMAS * sigma:.4f}")
    print(f"wwl_step_mean_mv = {1e3 * (setting.vdd - mean):.2f}")
    print(f"wwl_level_instances = {levels.size}")
    print(f"wwl_underdrive_current_ua = {1e6 * current / LEVEL_INSTANCES:.3f}")
    print(f"wwl_idle_current_na = {1e9 * idle / LEVEL_INSTANCES:.4f}")


if __name__ == "__main__":
    main(wordline_level)
