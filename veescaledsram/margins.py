import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from veescaledsram.butterfly import SweepError
from veescaledsram.spice_table import read_table

INSTANCES = 500
# a 10 mV step moved single margins by at most 2 mV against a 2.5 mV step, and
# their mean by 0.5 mV
SWEEP_STEP = 0.01
PORTS = ("wwl", "rwl", "wbl", "wblb", "rbl")

# a forcing resistor of 1 ohm overrides the cell's own driver on that node,
# and 1 Tohm leaves the node to the cell
FORCE = 1
RELEASE = 1e12

LOG_FAILURES = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
    r"undefined parameter|unable to open|too (few|many) parameters|is not a valid",
    re.IGNORECASE | re.MULTILINE,
)


class MarginError(RuntimeError):
    pass


@dataclass
class Setting:
    header: Path
    netlist: Path
    folder: Path
    vdd: float


@dataclass(frozen=True)
class Volts:
    """A port level in volts, for a port that sits between the rails."""

    value: float


@dataclass
class Sweep:
    """One dc sweep of the whole population; a port's level is 0 or 1 times the supply, or Volts."""

    name: str
    forced: str
    levels: dict


def setting():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise MarginError(f"environment lacks {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]).resolve()
                               for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise MarginError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MarginError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    return Setting(header, netlist, folder, vdd)


def switch(name, default=True):
    """An on-off parameter of the bench, SIGNOFF_<NAME> set to 0 or 1 by --at name=0."""
    variable = f"SIGNOFF_{name.upper()}"
    word = os.environ.get(variable)
    if word is None:
        return default
    try:
        value = float(word)
    except ValueError:
        raise MarginError(f"{variable} is {word!r}, not 0 or 1") from None
    if value not in (0, 1):
        raise MarginError(f"{variable} is {word!r}, not 0 or 1")
    return value == 1


def read_node(sweep):
    return "qb" if sweep.forced == "q" else "q"


def _force(sweep, node):
    return FORCE if sweep.forced == node else RELEASE


def _level(sweep, port, supply="$&supply"):
    level = sweep.levels[port]
    if isinstance(level, Volts):
        return f"{level.value:.6g}"
    return supply if level else "0"


def check_levels(setting, sweeps):
    for sweep in sweeps:
        for port, level in sweep.levels.items():
            if isinstance(level, Volts) and not 0 <= level.value <= setting.vdd:
                raise MarginError(f"{sweep.name} puts {port} at {level.value:.4g} V, outside 0 to {setting.vdd:.4g} V")


def population_deck(title, setting, sweeps, count=INSTANCES):
    """One deck that runs every sweep in turn on the same population.

    Between sweeps the forcing resistors and the port sources are changed by
    alter, which keeps every instance's mismatch draw and avoids a reset
    that would parse the whole population again.
    """
    check_levels(setting, sweeps)
    first = sweeps[0]
    lines = [
        f"* {title}",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        ".csparam supply={vdd}",
        "",
        "vdd vdd 0 {vdd}",
        *(f"v{port} {port} 0 {_level(first, port, '{vdd}')}" for port in PORTS),
        "vsweep sweep 0 0",
        "",
    ]
    for index in range(count):
        lines += [
            f"x{index} wwl rwl wbl wblb rbl x{index}_q x{index}_qb vdd 0 bitcell8t",
            f"rq{index} sweep x{index}_q {_force(first, 'q')}",
            f"rqb{index} sweep x{index}_qb {_force(first, 'qb')}",
        ]

    saved = " ".join(f"v(x{index}_{node})" for index in range(count) for node in ("q", "qb"))
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}"]
    for number, sweep in enumerate(sweeps):
        if number:
            lines += [f"alter v{port} dc = {_level(sweep, port)}" for port in PORTS]
            lines += [f"alter r{node}{index} = {_force(sweep, node)}" for node in ("q", "qb") for index in range(count)]
        node = read_node(sweep)
        lines += [
            f"dc vsweep 0 $&supply {SWEEP_STEP}",
            f"wrdata {sweep.name}.txt " + " ".join(f"v(x{index}_{node})" for index in range(count)),
        ]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck, log, failures=(LOG_FAILURES,)):
    """ngspice on a deck in its own folder; a non-zero exit or any of the failures in the log raises."""
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MarginError(f"ngspice exited with {done.returncode}, see {log}")
    for pattern in failures:
        if found := pattern.search(text):
            raise MarginError(f"ngspice reported '{found.group(0).strip()}', see {log}")


def run_deck(title, setting, sweeps, count=INSTANCES):
    deck = setting.folder / f"{title}.sp"
    log = setting.folder / f"{title}.log"
    deck.write_text(population_deck(title.replace("_", " "), setting, sweeps, count))
    for sweep in sweeps:
        (setting.folder / f"{sweep.name}.txt").unlink(missing_ok=True)
    run_ngspice(deck, log)

    return {sweep.name: read_curves(setting.folder / f"{sweep.name}.txt", read_node(sweep), count)
            for sweep in sweeps}


def read_curves(path, node, count):
    """Forced voltage and one read curve per instance, in instance order."""
    names, table = read_table(path, MarginError)
    expected = ["v-sweep"] + [f"v(x{index}_{node})" for index in range(count)]
    if names != expected:
        raise MarginError(f"{path.name} holds {len(names) - 1} curves or misnamed ones, not v(x0.{node}) "
                          f"to v(x{count - 1}.{node})")
    if table.shape[1] != len(names):
        raise MarginError(f"{path.name} has {table.shape[1]} columns under {len(names)} names")
    return table[:, 0], table[:, 1:].T


def margins(curves, forced_q, forced_qb, vdd, measure):
    """measure(first, second, vdd) for every instance, in volts."""
    forced_a, read_b = curves[forced_q]
    forced_b, read_a = curves[forced_qb]
    results = []
    for index, (curve_b, curve_a) in enumerate(zip(read_b, read_a)):
        try:
            results.append(measure((forced_a, curve_b), (forced_b, curve_a), vdd))
        except SweepError as error:
            raise MarginError(f"instance x{index}: {error}") from None
    return np.array(results)


def statistics(values):
    """Mean, sigma and worst of a whole population, in millivolts."""
    if values.size < INSTANCES or not np.all(np.isfinite(values)):
        raise MarginError(f"{values.size} finite margins came back, {INSTANCES} expected")
    millivolts = 1e3 * values
    return millivolts.mean(), millivolts.std(ddof=1), millivolts.min()


def report(prefix, count_name, values):
    mean, sigma, worst = statistics(values)
    print(f"{prefix}_mv = {mean - 4 * sigma:.2f}")
    if count_name:
        print(f"{count_name} = {values.size}")
    print(f"{prefix}_mean_mv = {mean:.2f}")
    print(f"{prefix}_sigma_mv = {sigma:.3f}")
    print(f"{prefix}_worst_mv = {worst:.2f}")


def main(bench):
    try:
        bench(setting())
    except MarginError as error:
        print(f"error: {error}")
        sys.exit(1)
