"""Primitive results and parameter checks"""

from dataclasses import dataclass, field

from ..draw import GridError, um


class ParameterError(ValueError):
    """A parameter that the kit's rules or the library refuse."""


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict


@dataclass
class Primitive:
    name: str
    family: str
    drawing: object
    ports: list
    devices: list = field(default_factory=list)
    params: dict = field(default_factory=dict)
    rings: list = field(default_factory=list)


def length_nm(value, name, minimum=None, rule=None):
    """A length in um as nm, on the grid and not below its rule."""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a number in um, not {value!r}")
    try:
        nm = um(value, name)
    except GridError as err:
        raise ParameterError(f"{err} (rule: 5 nm grid)") from None
    if minimum is not None and nm < minimum:
        raise ParameterError(
            f"{name} = {value} um is below {minimum / 1000:g} um (rule {rule})")
    return nm


def count(value, name, minimum, maximum=None, reason="library"):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a whole number, not {value!r}")
    if value < minimum or (maximum is not None and value > maximum):
        upper = "" if maximum is None else f" to {maximum}"
        raise ParameterError(f"{name} = {value} is outside {minimum}{upper} (rule {reason})")
    return value


def fmt_um(nm):
    """0.42 um -> '0p42', for cell names."""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")
