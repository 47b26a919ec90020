import numpy as np

from measure.pick import worst_item

VCE_PREFIX = "vce_"         # collector-emitter voltage of one HBT
MOS_PREFIX = "vmos_"        # one terminal pair of one sg13_lv device, vmos_DEVICE_PAIR


def largest(plot, prefix, path="", start=None):
    """Largest value of any vector named prefix*, from time start on, and the name after the prefix.

    Terminal pairs of a MOS device count in either polarity, collector-emitter voltages as signed.
    """
    names = plot.names(prefix)
    if not names:
        raise ValueError(f"{path}: no {prefix}* vectors")
    keep = slice(None)
    if start is not None:
        time = np.real(plot["time"])
        keep = time >= start
        if not np.any(keep):
            raise ValueError(f"{path}: no time point after {start:g} s")
    values = []
    for name in names:
        data = np.real(plot[name])[keep]
        if data.size == 0 or not np.all(np.isfinite(data)):
            raise ValueError(f"{path}: {name} is empty or not finite")
        values.append(np.abs(data).max() if prefix == MOS_PREFIX else data.max())
    value, name = worst_item(values, "max", names)
    return value, name.lower()[len(prefix):]
