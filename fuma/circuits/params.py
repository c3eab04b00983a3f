import dataclasses
from decimal import Decimal

import hdl21 as h
from hdl21.prefix import µ


def widths(sizing, prefix=""):
    """{group.field: um} of every width in a sizing."""
    found = {}
    for field in dataclasses.fields(sizing):
        value = getattr(sizing, field.name)
        if dataclasses.is_dataclass(value):
            found |= widths(value, f"{prefix}{field.name}.")
        elif isinstance(value, h.Prefixed):
            found[f"{prefix}{field.name}"] = round(float(value) * 1e6, 4)
    return found


def resized(sizing, settings):
    """The sizing with each 'group.field' of settings set to its width in um, on the 5 nm grid."""
    for key, value in settings.items():
        nm = Decimal(str(value)) * 1000
        if nm != nm.to_integral_value() or nm % 5:
            raise ValueError(f"{key} = {value} um is off the 5 nm grid")
        path = key.split(".")
        if key not in widths(sizing):
            raise ValueError(f"the sizing has no width {key}; it has {', '.join(widths(sizing))}")
        sizing = set_path(sizing, path, Decimal(str(value)) * µ)
    return sizing


def set_path(value, path, width):
    if len(path) == 1:
        return dataclasses.replace(value, **{path[0]: width})
    return dataclasses.replace(value, **{path[0]: set_path(getattr(value, path[0]), path[1:], width)})
