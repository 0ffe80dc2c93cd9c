from veescaledsram.butterfly import hold_snm
from veescaledsram.margins import Sweep, main, margins, report, run_deck

# wordlines low, write data idle at 0 (wbl low, wblb high), read bitline precharged
HOLD = {"wwl": 0, "rwl": 0, "wbl": 0, "wblb": 1, "rbl": 1}


def hold_margin(setting):
    sweeps = [Sweep("hold_force_q", "q", HOLD), Sweep("hold_force_qb", "qb", HOLD)]
    curves = run_deck("hold_margin", setting, sweeps)
    snm = margins(curves, "hold_force_q", "hold_force_qb", setting.vdd, hold_snm)
    report("hsnm", "hold_instances", snm)


if __name__ == "__main__":
    main(hold_margin)
