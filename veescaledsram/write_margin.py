import numpy as np

from veescaledsram.butterfly import write_margin
from veescaledsram.margins import Sweep, main, margins, report, run_deck

# write wordline high, read port idle
WRITE_ZERO = {"wwl": 1, "rwl": 0, "wbl": 0, "wblb": 1, "rbl": 1}
WRITE_ONE = {"wwl": 1, "rwl": 0, "wbl": 1, "wblb": 0, "rbl": 1}


def write_populations(setting):
    """Write margins of one population writing 0 and writing 1, in volts."""
    sweeps = [
        Sweep("write0_force_q", "q", WRITE_ZERO),
        Sweep("write0_force_qb", "qb", WRITE_ZERO),
        Sweep("write1_force_q", "q", WRITE_ONE),
        Sweep("write1_force_qb", "qb", WRITE_ONE),
    ]
    curves = run_deck("write_margin", setting, sweeps)
    zero = margins(curves, "write0_force_q", "write0_force_qb", setting.vdd, write_margin)
    one = margins(curves, "write1_force_q", "write1_force_qb", setting.vdd, write_margin)
    return zero, one


def write_margins(setting):
    zero, one = write_populations(setting)

    # the worse direction of each instance
    worst = np.minimum(zero, one)
    report("wm", "write_instances", worst)
    print(f"write_flipped = {int(np.sum(worst > 0))}")
    print(f"wm_write0_mean_mv = {1e3 * zero.mean():.2f}")
    print(f"wm_write1_mean_mv = {1e3 * one.mean():.2f}")


if __name__ == "__main__":
    main(write_margins)
