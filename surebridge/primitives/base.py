"""Primitive results and parameter checks"""

from collections.abc import Callable
from dataclasses import dataclass, field

from ..draw import GridError, to_nm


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
    limits: dict = field(default_factory=dict)


def length_nm(value, name, minimum=None, rule=None):
    """A length in um as nm, on the grid and not below its rule."""
    nm = length_value(value, name)
    if minimum is not None and nm < minimum:
        raise ParameterError(
            f"{name} = {value} um is below {minimum / 1000:g} um (rule {rule})")
    return nm


def count(value, name, minimum, maximum=None, reason="library"):
    count_value(value, name)
    if value < minimum or (maximum is not None and value > maximum):
        upper = "" if maximum is None else f" to {maximum}"
        raise ParameterError(f"{name} = {value} is outside {minimum}{upper} (rule {reason})")
    return value


def fmt_um(nm):
    """0.42 um -> '0p42', for cell names."""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


# a bound that only the drawn cell can give, checked once it is drawn
DRAWN = "drawn"


@dataclass(frozen=True)
class Limit:
    """One limit of one parameter and the kit rule or library reason for it.

    low and high bound a length (unit "um", compared in nm) or a count (unit
    ""); either may be a function of the generator's parameters. test takes
    the parameters and returns a message for a value it refuses, or None.
    text is the limit as the datasheet gives it where it is not a bound.
    """
    param: str
    rule: str
    low: object = None
    high: object = None
    unit: str = "um"
    test: Callable | None = None
    text: str = ""

    def bound(self, which, params):
        value = self.low if which == "low" else self.high
        return value(params) if callable(value) else value


def length_value(value, name):
    """A length in um as nm on the grid, or a ParameterError."""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a number in um, not {value!r}")
    try:
        return to_nm(value, name)
    except GridError as err:
        raise ParameterError(f"{err} (rule: 5 nm grid)") from None


def count_value(value, name):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a whole number, not {value!r}")
    return value


def check_limits(limits, params):
    """Apply a generator's limits in order; the first refusal raises.

    Returns the parameters with every bounded length in nm under its own
    name plus "_nm".
    """
    checked = dict(params)
    for limit in limits:
        value = params[limit.param]
        if limit.test is not None:
            message = limit.test(checked)
            if message:
                raise ParameterError(f"{message} (rule {limit.rule})")
        if limit.low is None and limit.high is None:
            continue

        # compare a length in nm, a count as it is
        if limit.unit == "um":
            number = length_value(value, limit.param)
            checked[limit.param + "_nm"] = number
            shown, unit = f"{value:g}", " um"
        else:
            number = count_value(value, limit.param)
            shown, unit = str(value), ""
        low, high = limit.bound("low", checked), limit.bound("high", checked)
        if DRAWN in (low, high):
            continue
        refuse(limit, number, low, high, shown)
    return checked


def refuse(limit, number, low, high, shown=None):
    """Raise where number lies outside low and high (either may be None)."""
    if limit.unit == "um":
        shown, unit, scale = shown or f"{number / 1000:g}", " um", 1000
    else:
        shown, unit, scale = shown or str(number), "", 1
    if limit.unit != "um" and low is not None and high is not None:
        if not low <= number <= high:
            raise ParameterError(f"{limit.param} = {shown} is outside {low} to {high} (rule {limit.rule})")
        return
    if low is not None and number < low:
        raise ParameterError(f"{limit.param} = {shown}{unit} is below {low / scale:g}{unit} (rule {limit.rule})")
    if high is not None and number > high:
        raise ParameterError(f"{limit.param} = {shown}{unit} is above {high / scale:g}{unit} (rule {limit.rule})")
