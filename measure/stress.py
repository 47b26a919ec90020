import numpy as np

from measure.pick import worst_item

VCE_PREFIX = "vce_"         # collector-emitter voltage of one HBT
MOS_PREFIX = "vmos_"        # one terminal pair of one sg13_lv device, vmos_DEVICE_PAIR


def largest(plot, prefix, path="", start=None, stop=None):
    """Largest value of any vector named prefix*, from time start to time stop, and the name after the prefix.

    Terminal pairs of a MOS device count in either polarity, collector-emitter voltages as signed.
    """
    names = plot.names(prefix)
    if not names:
        raise ValueError(f"{path}: no {prefix}* vectors")
    keep = slice(None)
    if start is not None or stop is not None:
        time = np.real(plot["time"])
        keep = np.ones(time.shape, dtype=bool)
        if start is not None:
            keep &= time >= start
        if stop is not None:
            keep &= time <= stop
        if not np.any(keep):
            first = "the start" if start is None else f"{start:g} s"
            last = "the end" if stop is None else f"{stop:g} s"
            raise ValueError(f"{path}: no time point from {first} to {last}")
    values = []
    for name in names:
        data = np.real(plot[name])[keep]
        if data.size == 0 or not np.all(np.isfinite(data)):
            raise ValueError(f"{path}: {name} is empty or not finite")
        values.append(np.abs(data).max() if prefix == MOS_PREFIX else data.max())
    value, name = worst_item(values, "max", names)
    return value, name.lower()[len(prefix):]
