import math
from pathlib import Path

import numpy as np
from spicelib import RawRead


class MeasurementError(Exception):
    pass


def read_vectors(path, names):
    """Named vectors of the first plot in an ngspice raw file that holds them all.

    The first name must be the sweep axis (time or frequency).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise MeasurementError(f"{path}: empty raw file")

    # spicelib raises assorted exceptions on damaged files and returns no plot
    # at all on a garbled header, so both cases are turned into one error here
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
        plots = raw.plots
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable raw file ({error})") from error
    if not plots:
        raise MeasurementError(f"{path}: no plot in raw file")

    wanted = [name.lower() for name in names]
    for plot in plots:
        present = {name.lower(): name for name in plot.get_trace_names()}
        if all(name in present for name in wanted):
            break
    else:
        found = "; ".join(f"{plot.get_plot_name()}: {', '.join(plot.get_trace_names())}" for plot in plots)
        raise MeasurementError(f"{path}: no plot holds {', '.join(names)} (found {found})")

    vectors = {}
    for name, key in zip(names, wanted):
        try:
            values = np.asarray(plot.get_wave(present[key]))
        except Exception as error:
            raise MeasurementError(f"{path}: vector {name} unreadable ({error})") from error
        if values.size != plot.nPoints or values.size < 2:
            raise MeasurementError(f"{path}: vector {name} has {values.size} of {plot.nPoints} points")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: vector {name} holds non-finite values")
        vectors[name] = values

    # ngspice writes the frequency axis of complex plots as complex numbers
    axis = names[0]
    if np.iscomplexobj(vectors[axis]):
        if np.any(vectors[axis].imag != 0):
            raise MeasurementError(f"{path}: axis {axis} is not real")
        vectors[axis] = vectors[axis].real
    return vectors


def print_figures(figures):
    """Print figures as name = value lines, only once every one is finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
