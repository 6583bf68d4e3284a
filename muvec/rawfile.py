import numpy as np
from spicelib import RawRead

from .project import KitError


def traces(plot):
    """Every trace of a plot, read from the file in one pass.

    spicelib reads a trace from the file on first use and finds it by a linear
    search, which took 7 s for an operating point of 1300 vectors."""
    names = plot.get_trace_names()
    plot.read_trace_data(names)
    return [(name, plot.get_trace(name)) for name in names]


def operating_point(path):
    """Values of a one-row binary raw file, keyed by lower-case trace name."""
    if not path.is_file():
        raise KitError(f"raw file missing: {path}")
    try:
        raw = RawRead(str(path), verbose=False)
        values = {}
        for name, trace in traces(raw.plots[0]):
            wave = np.asarray(trace.get_wave(0), dtype=float)
            if wave.size != 1:
                raise KitError(f"{path}: {name} has {wave.size} rows, an operating point has one")
            values[name.lower()] = float(wave[0])
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path} is not a readable raw file: {error}")
    if not values:
        raise KitError(f"{path} holds no traces")
    return values


def branch_current(values, source, path=None):
    for key in (f"i({source})", f"{source}#branch"):
        if key in values:
            return values[key]
    raise KitError(f"no current of source {source} in {path or 'raw file'}")


def plots(path):
    """Every plot of a binary raw file, each a dict of arrays keyed by lower-case trace name."""
    if not path.is_file():
        raise KitError(f"raw file missing: {path}")
    try:
        raw = RawRead(str(path), verbose=False)
        result = [{name.lower(): np.asarray(trace.get_wave(0)) for name, trace in traces(plot)}
                  for plot in raw.plots]
    except Exception as error:
        raise KitError(f"{path} is not a readable raw file: {error}")
    if not result or not all(result):
        raise KitError(f"{path} holds no traces")
    for values in result:
        lengths = {wave.size for wave in values.values()}
        if len(lengths) != 1 or 0 in lengths:
            raise KitError(f"{path}: traces of unequal or zero length {sorted(lengths)}")
    return result
