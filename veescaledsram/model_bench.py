import sys

from veescaledsram.margins import MarginError, setting, switch
from veescaledsram.model import ModelError, ReadParameters, bitline_time, error_percent, net_read_current, read_delay
from veescaledsram.model_read import (FAST_VDD, ReadModelError, bitline_capacitance, control_time, extracted_wire,
                                      reference_delay, sense_time, stack_currents, trip_point)


def read_parameters(bench):
    wire = extracted_wire(bench)
    t_control, control = control_time(bench, wire)
    v_trip = trip_point(bench)
    i_read, i_keeper = stack_currents(bench, v_trip)
    c_rbl, c_devices = bitline_capacitance(bench, v_trip, wire)
    if i_read <= i_keeper:
        raise ModelError(f"the keeper ({i_keeper:.3g} A) matches or beats the read stack ({i_read:.3g} A)")
    t_sense = sense_time(bench, v_trip, (i_read - i_keeper) / c_rbl, wire)
    parameters = ReadParameters(t_control=t_control, c_rbl=c_rbl, v_trip=v_trip, i_read=i_read,
                                i_keeper=i_keeper, t_sense=t_sense, vdd=bench.vdd)
    return parameters, wire, c_devices, control


def model_read_delay(bench, reference=True):
    # read_delay.sp reads in the fast mode, which the macro leaves below 1.08 V
    if reference and bench.vdd < FAST_VDD:
        raise ModelError(f"the reference read runs the fast mode, which the macro does not use at {bench.vdd} V; "
                         f"set reference=0")
    parameters, wire, c_devices, control = read_parameters(bench)
    delay = read_delay(parameters)
    rows = {"read_delay_ns": delay * 1e9}
    if reference:
        extracted, _ = reference_delay(bench)
        rows["reference_delay_ns"] = extracted * 1e9
        rows["read_delay_error_pct"] = error_percent(delay, extracted)
    rows |= {
        "t_control_ns": parameters.t_control * 1e9,
        "t_wordline_ns": control["t_wordline_ns"],
        "c_rbl_ff": parameters.c_rbl * 1e15,
        "c_rbl_wire_ff": wire.rbl * 1e15,
        "c_rbl_devices_ff": c_devices * 1e15,
        "v_trip_v": parameters.v_trip,
        "i_read_ua": parameters.i_read * 1e6,
        "i_keeper_ua": parameters.i_keeper * 1e6,
        "i_net_ua": net_read_current(parameters) * 1e6,
        "t_bitline_ns": bitline_time(parameters) * 1e9,
        "t_sense_ns": parameters.t_sense * 1e9,
    }
    for name, value in rows.items():
        print(f"{name} = {value:.5g}")


def main():
    try:
        # supply sweeps set reference=0 to skip the extracted read
        model_read_delay(setting(), switch("reference"))
    except (MarginError, ModelError, ReadModelError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
