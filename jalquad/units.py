import dataclasses
import math
import numbers
import re

import pint

registry = pint.UnitRegistry()
Quantity = registry.Quantity

# the longest repr that a message prints whole
LONGEST = 80

SHOWN = {"m": "um", "A": "uA", "V": "V", "F": "fF", "ohm": "kohm", "Hz": "MHz"}

# one plain decimal number and one unit name; pint's own parser evaluates whole expressions
NUMBER_AND_UNIT = re.compile(r"\s*([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)\s*([^\W\d_]+)\s*")


def show(value, unit):
    """A number in SI units written in the unit an engineer reads it in."""
    try:
        return f"{Quantity(value, unit).to(SHOWN.get(unit, unit)):~g}"
    except (TypeError, ValueError, pint.PintError):
        return repr(value)


def quantity(unit, low=None, high=None, default=dataclasses.MISSING, only=None):
    """A dataclass field holding a number in the SI unit given, checked against low and high.

    low and high are numbers in that unit, or callables of the object that give one (a limit of its kit).
    low is exclusive when it is 0, so that a zero width is refused as well as a negative one.
    only, where given, is a callable of the object that gives the one value allowed and the reason, which the
    message of any other value ends with.
    """
    return dataclasses.field(default=default, metadata={"unit": unit, "low": low, "high": high, "only": only})


def magnitude(owner, field, value, unit):
    typed = value
    if isinstance(value, str):
        value = parsed(owner, field, value, unit)
    if isinstance(value, pint.Quantity):
        try:
            number = float(value.to(unit).magnitude)
        except pint.DimensionalityError:
            raise ValueError(f"{owner}.{field} = {shown(typed)} is not in {unit}: it has the dimension {value.dimensionality}") from None
        except (pint.PintError, TypeError, ValueError):
            raise ValueError(f"{owner}.{field} = {shown(typed)} is not one quantity in {unit}") from None
        if not math.isfinite(number):
            raise ValueError(f"{owner}.{field} = {shown(typed)} is not a finite quantity in {unit}")
        # Round off the last bits of the conversion, so that 0.42 um equals the plain 0.42e-6.
        return float(f"{number:.12g}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{owner}.{field} = {described(value)} is not a number in {unit}")
    if not math.isfinite(value):
        raise ValueError(f"{owner}.{field} = {described(value)} is not a finite number in {unit}")
    return float(value)


def parsed(owner, field, text, unit):
    """A quantity from a string of one number and one unit name, such as '0.5 um'."""
    match = NUMBER_AND_UNIT.fullmatch(text)
    if match:
        try:
            return Quantity(float(match[1]), registry.parse_units(match[2]))
        except (pint.PintError, AttributeError, ValueError):
            pass
    raise ValueError(f"{owner}.{field} = {text!r} is not one number and one unit, such as '1 {SHOWN.get(unit, unit)}'")


def shown(value):
    if isinstance(value, str):
        return repr(value)
    try:
        return f"{value:~g}"
    except (TypeError, ValueError):
        return repr(value)


def described(value):
    """A value as a one-line message shows it: its repr, or where that runs long, its type and the kit it belongs to."""
    text = repr(value)
    if len(text) <= LONGEST and "\n" not in text:
        return text
    kit = getattr(value, "kit", None)
    if isinstance(getattr(kit, "name", None), str):
        return f"a {type(value).__name__} of kit {kit.name}"
    if isinstance(getattr(value, "name", None), str):
        return f"a {type(value).__name__} named {value.name}"
    return f"a {type(value).__name__}"


def limit(bound, obj):
    return bound(obj) if callable(bound) else bound


def check_fields(obj):
    """Turn every quantity field of a frozen dataclass into a plain SI float, or raise ValueError naming it."""
    owner = type(obj).__name__
    for field in dataclasses.fields(obj):
        unit = field.metadata.get("unit")
        if unit is None:
            continue
        typed = getattr(obj, field.name)
        value = magnitude(owner, field.name, typed, unit)
        given = show(value, unit)
        if isinstance(typed, (str, pint.Quantity)) and shown(typed) != given:
            given = f"{shown(typed)}, that is {given},"
        low, high = limit(field.metadata["low"], obj), limit(field.metadata["high"], obj)
        if low is not None and (value < low or (low == 0 and value == 0)):
            raise ValueError(f"{owner}.{field.name} = {given} is below its limit {show(low, unit)} (allowed {span(low, high, unit)})")
        if high is not None and value > high:
            raise ValueError(f"{owner}.{field.name} = {given} is above its limit {show(high, unit)} (allowed {span(low, high, unit)})")
        if field.metadata.get("only") is not None:
            allowed, reason = field.metadata["only"](obj)
            if not math.isclose(value, allowed, rel_tol=1e-9):
                raise ValueError(f"{owner}.{field.name} = {given} is not {show(allowed, unit)}, {reason}")
        object.__setattr__(obj, field.name, value)


def span(low, high, unit):
    return f"{show(low, unit) if low is not None else '-inf'} to {show(high, unit) if high is not None else 'inf'}"
