import math
import sys

import numpy as np

from veescaledsram.assist_margin import assist_populations, print_levels, wordline_levels
from veescaledsram.hold_margin import hold_lobes
from veescaledsram.margins import MarginError, setting, statistics, switch
from veescaledsram.model import ModelError, bounded_failure, heavy_tail, sigma_limit
from veescaledsram.write_margin import write_populations

POPULATIONS = ("hold", "read", "write")
LOG10 = math.log(10.0)


def skew(values):
    deviation = values - values.mean()
    return float(np.mean(deviation**3) / np.mean(deviation**2) ** 1.5)


def failure_figures(name, parts):
    """Figures of a margin that is the smallest of its parts (one column a part, in volts): the
    margin's mean, sigma and worst instance in sigmas, and the model's log10 P_bit and P_array,
    named _below where every part lies beyond sigma_limit and only a bound is known, and left
    out where a part's tail is heavier than normal."""
    if parts.ndim != 2 or parts.shape[1] < 1:
        raise MarginError(f"{name} parts have shape {parts.shape}")
    mean, sigma, worst = statistics(parts.min(axis=1))
    part_stats = [statistics(column) for column in parts.T]
    heavy = any(heavy_tail(*stats) for stats in part_stats)
    failure = bounded_failure([stats[:2] for stats in part_stats], parts.shape[0])
    suffix = "_below" if failure.below else ""

    # the shape of the margin and of its parts: 500 normal draws have a skew within about 0.2
    # and a worst instance near 3 sigma
    part_skews = [skew(column) for column in parts.T]
    figures = {
        f"{name}_mean_mv": mean,
        f"{name}_sigma_mv": sigma,
        f"{name}_skew": skew(parts.min(axis=1)),
        f"{name}_worst_sigmas": (mean - worst) / sigma,
        f"{name}_part_mean_over_sigma": min(part_mean / part_sigma for part_mean, part_sigma, _ in part_stats),
        f"{name}_part_skew": max(part_skews, key=abs),
        f"{name}_part_worst_sigmas": max((part_mean - part_worst) / part_sigma
                                         for part_mean, part_sigma, part_worst in part_stats),
        f"{name}_heavy_tail": float(heavy),
    }
    if not heavy:
        figures[f"{name}_log10_p_bit{suffix}"] = failure.log_bit / LOG10
        figures[f"{name}_log10_p_array{suffix}"] = failure.log_array / LOG10
    if not all(math.isfinite(value) for value in figures.values()):
        raise MarginError(f"{name} figures are not all finite: {figures}")
    return figures


def model_margins(setting):
    # without mismatch every instance is the same and sigma is zero, so stop before simulating
    if "_mismatch" not in setting.header.read_text():
        raise MarginError(f"{setting.header.name} holds no mismatch models; run with --samples 2 or more")

    # read_square=0 and write_square=0 leave those sweeps out, for supplies that only hold data
    read, write = switch("read_square"), switch("write_square")

    # retention_bias=1 holds the cells with every line at 0 V, as in retention
    retention = switch("retention_bias", default=False)

    # half_select=1 adds a masked column's square, with the assist and at the full wordline
    half_select = switch("half_select", default=False)
    levels = wordline_levels(setting) if half_select else None

    # a hold or read square fails when either lobe closes, a write when either direction fails
    hold, squares = hold_lobes(setting, read, retention)
    parts = {"hold": hold}
    if read:
        parts["read"] = squares
    if write:
        parts["write"] = np.column_stack(write_populations(setting))
    if half_select:
        parts["half_select"], parts["half_select_full"], _ = assist_populations(setting, levels, write=False)

    print(f"sigma_limit = {sigma_limit(hold.shape[0]):.3f}")
    if half_select:
        print_levels(levels)
    for name, values in parts.items():
        for key, value in failure_figures(name, values).items():
            print(f"{key} = {value:.4f}")


def main():
    try:
        model_margins(setting())
    except (MarginError, ModelError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
