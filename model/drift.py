import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
REFERENCE = (27, 3.3, 1.2)


def read_value(text, name):
    """The one value that ngspice printed as `name = number`."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"{name} is printed {len(found)} times, not once")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise ValueError(f"{name} is not a finite number: {found[0]}")
    return float(found[0])




def read_full_scales(text, conditions, prefix="ramp"):
    """Top minus bottom level of the ramp for each condition, printed as PREFIX_top_K and PREFIX_bottom_K."""
    scales = {}
    for index, condition in enumerate(conditions):
        top = read_value(text, f"{prefix}_top_{index}")
        bottom = read_value(text, f"{prefix}_bottom_{index}")
        scales[condition] = top - bottom
    return scales


def worst_drift(scales, reference=REFERENCE):
    """The worst |FS - FS at the reference| in percent of the reference, with its condition."""
    if reference not in scales:
        raise ValueError(f"no full scale at the reference condition {reference}")
    base = scales[reference]
    if not math.isfinite(base) or base <= 0:
        raise ValueError(f"full scale at the reference is {base}")
    worst, where = -1.0, None
    for condition, scale in scales.items():
        if not math.isfinite(scale):
            raise ValueError(f"full scale at {condition} is {scale}")
        drift = abs(scale - base) / base * 100
        if drift > worst:
            worst, where = drift, condition
    return worst, where, base
