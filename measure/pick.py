import math

SENSES = ("min", "max")


def worst_item(values, sense, labels=None):
    """Return (value, label) of the worst entry; the label is the index when labels is None."""
    if sense not in SENSES:
        raise ValueError(f"sense must be one of {SENSES}, not {sense!r}")
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to pick from")
    if labels is None:
        labels = list(range(len(values)))
    else:
        labels = list(labels)
        if len(labels) != len(values):
            raise ValueError(f"{len(labels)} labels for {len(values)} values")
    if any(math.isnan(value) for value in values):
        raise ValueError("NaN among the values")

    choose = min if sense == "min" else max
    index = choose(range(len(values)), key=values.__getitem__)
    return values[index], labels[index]


def worst(values, sense):
    return worst_item(values, sense)[0]
