import math
import sys

import numpy as np

from veescaledsram.hold_margin import hold_populations
from veescaledsram.margins import MarginError, setting, statistics
from veescaledsram.model import ModelError, log_array_failure, log_bit_failure
from veescaledsram.write_margin import write_populations

POPULATIONS = ("hold", "read", "write")


def write_population(setting):
    """Write margin of each instance in its worse direction, as write_margin takes it."""
    zero, one = write_populations(setting)
    return np.minimum(zero, one)


def failure_figures(name, values):
    """Mean and sigma of a margin population, and the model's log10 P_bit and P_array."""
    mean, sigma, _ = statistics(values)
    log_bit = log_bit_failure(mean, sigma)
    log_array = log_array_failure(log_bit)
    figures = {
        f"{name}_mean_mv": mean,
        f"{name}_sigma_mv": sigma,
        f"{name}_log10_p_bit": log_bit / math.log(10),
        f"{name}_log10_p_array": log_array / math.log(10),
    }
    if not all(math.isfinite(value) for value in figures.values()):
        raise MarginError(f"{name} figures are not all finite: {figures}")
    return figures


def model_margins(setting):
    # without mismatch every instance is the same and sigma is zero, so stop before simulating
    if "_mismatch" not in setting.header.read_text():
        raise MarginError(f"{setting.header.name} holds no mismatch models; run with --samples 2 or more")
    hold, read = hold_populations(setting)
    write = write_population(setting)
    for name, values in zip(POPULATIONS, (hold, read, write)):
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
