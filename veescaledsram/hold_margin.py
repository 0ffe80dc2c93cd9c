from veescaledsram.butterfly import hold_snm
from veescaledsram.margins import Sweep, main, margins, report, run_deck

# wordlines low, write data idle at 0 (wbl low, wblb high), read bitline precharged
HOLD = {"wwl": 0, "rwl": 0, "wbl": 0, "wblb": 1, "rbl": 1}

# a read in progress: read wordline high, read bitline discharged
READ = {"wwl": 0, "rwl": 1, "wbl": 0, "wblb": 1, "rbl": 0}


def hold_populations(setting):
    """Hold and read squares of one population, in volts."""
    sweeps = [
        Sweep("hold_force_q", "q", HOLD),
        Sweep("hold_force_qb", "qb", HOLD),
        Sweep("read_force_q", "q", READ),
        Sweep("read_force_qb", "qb", READ),
    ]
    curves = run_deck("hold_margin", setting, sweeps)
    hold = margins(curves, "hold_force_q", "hold_force_qb", setting.vdd, hold_snm)
    read = margins(curves, "read_force_q", "read_force_qb", setting.vdd, hold_snm)
    return hold, read


def hold_margin(setting):
    hold, read = hold_populations(setting)
    report("hsnm", "hold_instances", hold)
    report("rsnm", None, read)


if __name__ == "__main__":
    main(hold_margin)
