from veescaledsram.butterfly import lobe_sides
from veescaledsram.margins import Sweep, main, margins, report, run_deck, switch

# wordlines low, write data idle at 0 (wbl low, wblb high), read bitline precharged
HOLD = {"wwl": 0, "rwl": 0, "wbl": 0, "wblb": 1, "rbl": 1}

# a read in progress: read wordline high, read bitline discharged
READ = {"wwl": 0, "rwl": 1, "wbl": 0, "wblb": 1, "rbl": 0}


def hold_lobes(setting, read=True):
    """Both lobes of every instance's hold and read butterflies, in volts, one row an instance;
    the read lobes are None unless read."""
    sweeps = [Sweep("hold_force_q", "q", HOLD), Sweep("hold_force_qb", "qb", HOLD)]
    if read:
        sweeps += [Sweep("read_force_q", "q", READ), Sweep("read_force_qb", "qb", READ)]
    curves = run_deck("hold_margin", setting, sweeps)
    hold = margins(curves, "hold_force_q", "hold_force_qb", setting.vdd, lobe_sides)
    if not read:
        return hold, None
    return hold, margins(curves, "read_force_q", "read_force_qb", setting.vdd, lobe_sides)


def hold_populations(setting, read=True):
    """Hold and read squares of one population (the smaller lobe), in volts; the read squares
    are None unless read."""
    hold, squares = hold_lobes(setting, read)
    return hold.min(axis=1), None if squares is None else squares.min(axis=1)


def hold_margin(setting):
    # read_square=0 leaves out the read sweeps, which a retention supply has no use for
    read = switch("read_square")
    hold, squares = hold_populations(setting, read)
    report("hsnm", "hold_instances", hold)
    if read:
        report("rsnm", None, squares)


if __name__ == "__main__":
    main(hold_margin)
