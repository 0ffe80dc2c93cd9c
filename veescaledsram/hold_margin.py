from veescaledsram.butterfly import lobe_sides
from veescaledsram.margins import MarginError, Sweep, main, margins, report, run_deck, switch

# wordlines low, write data idle at 0 (wbl low, wblb high), read bitline precharged
HOLD = {"wwl": 0, "rwl": 0, "wbl": 0, "wblb": 1, "rbl": 1}

# retention: the write drivers and the precharge row sit on vdd, which is off, so every line is at 0 V
RETENTION = {"wwl": 0, "rwl": 0, "wbl": 0, "wblb": 0, "rbl": 0}

# a read in progress: read wordline high, read bitline discharged
READ = {"wwl": 0, "rwl": 1, "wbl": 0, "wblb": 1, "rbl": 0}


def hold_lobes(setting, read=True, retention=False):
    """Both lobes of every instance's hold and read butterflies, in volts, one row an instance;
    the read lobes are None unless read. retention holds the cell with every line at 0 V."""
    if retention and read:
        raise MarginError("no read happens in retention, so the retention bias needs read_square=0")
    bias = RETENTION if retention else HOLD
    sweeps = [Sweep("hold_force_q", "q", bias), Sweep("hold_force_qb", "qb", bias)]
    if read:
        sweeps += [Sweep("read_force_q", "q", READ), Sweep("read_force_qb", "qb", READ)]
    curves = run_deck("hold_margin", setting, sweeps)
    hold = margins(curves, "hold_force_q", "hold_force_qb", setting.vdd, lobe_sides)
    if not read:
        return hold, None
    return hold, margins(curves, "read_force_q", "read_force_qb", setting.vdd, lobe_sides)


def hold_populations(setting, read=True, retention=False):
    """Hold and read squares of one population (the smaller lobe), in volts; the read squares
    are None unless read."""
    hold, squares = hold_lobes(setting, read, retention)
    return hold.min(axis=1), None if squares is None else squares.min(axis=1)


def hold_margin(setting):
    # read_square=0 leaves out the read sweeps, which a retention supply has no use for
    read = switch("read_square")
    retention = switch("retention_bias", default=False)
    hold, squares = hold_populations(setting, read, retention)
    report("hsnm", "hold_instances", hold)
    if read:
        report("rsnm", None, squares)
    if retention:
        print("retention_bias = 1")


if __name__ == "__main__":
    main(hold_margin)
