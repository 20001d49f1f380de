import numpy
import pint
import pytest

from jalquad.blocks import SquaringLoop
from jalquad.kit import load
from jalquad.prim import TLPair
from jalquad.units import Quantity

KIT = load("sky130")
PAIR = {"wn": 0.7e-6, "ln": 0.35e-6, "wp": 3.2e-6, "lp": 0.35e-6}
LOOP = {"ib": 10e-6, "wn": 0.5e-6, "ln": 0.35e-6, "wp": 3.2e-6, "lp": 0.35e-6, "pfingers": 2}


def pair(**change):
    return TLPair(KIT, **{**PAIR, **change})


def loop(**change):
    return SquaringLoop(KIT, **{**LOOP, **change})


def refusal(make):
    with pytest.raises(ValueError) as error:
        make()
    return str(error.value)


def assert_names(text, *parts):
    assert [part for part in parts if part not in text] == [], text


@pytest.mark.parametrize("width", [Quantity(0.7, "um"), "0.7 um"], ids=["quantity", "string"])
def test_width_quantity_equals_plain_number(width):
    assert pair(wn=width) == pair()


@pytest.mark.parametrize("current", [Quantity(10, "uA"), "10 uA"], ids=["quantity", "string"])
def test_current_quantity_equals_plain_number(current):
    assert loop(ib=current) == loop()


def test_quantity_at_least_width_passes():
    assert pair(wn=Quantity(0.42, "um")).wn == pytest.approx(0.42e-6)


def test_plain_number_at_least_width_passes():
    assert pair(wn=0.42e-6).wn == 0.42e-6


def test_width_given_as_current_is_refused():
    assert_names(refusal(lambda: pair(wn=Quantity(0.7, "uA"))), "TLPair.wn", "0.7 µA", "[current]")


def test_current_given_as_length_is_refused():
    assert_names(refusal(lambda: loop(ib=Quantity(10, "um"))), "SquaringLoop.ib", "10 µm", "[length]")


def test_width_in_metres_is_refused():
    assert_names(refusal(lambda: pair(wn=0.7)), "TLPair.wn", "700000 µm", "100 µm")


def test_current_in_amperes_is_refused():
    assert_names(refusal(lambda: loop(ib=10)), "SquaringLoop.ib", "1e+07 µA", "is not 10 µA")


@pytest.mark.parametrize("width, shown", [(-0.7e-6, "-0.7 µm"), (0, "0 µm")], ids=["negative", "zero"])
def test_width_not_above_zero_is_refused(width, shown):
    assert_names(refusal(lambda: pair(wn=width)), "TLPair.wn", shown, "0.42 µm")


def test_width_just_above_greatest_is_refused():
    assert_names(refusal(lambda: pair(wn=100.005e-6)), "TLPair.wn", "100.005 µm", "100 µm")


def test_greatest_width_passes():
    assert pair(wn=100e-6).wn == 100e-6


def test_length_just_below_least_is_refused():
    assert_names(refusal(lambda: pair(ln=0.345e-6)), "TLPair.ln", "0.345 µm", "0.35 µm")


def test_least_length_passes():
    assert pair(ln=0.35e-6).ln == 0.35e-6


# The range-end tests that ib held, while its range of 0.1 uA to 1 mA was not checked against the sizes, take the PMOS
# length, whose range is the kit's: 0.35 um to 20 um on SKY130.
@pytest.mark.parametrize("length, shown, bound", [(0.345e-6, "0.345 µm", "0.35 µm"), (20.005e-6, "20.005 µm", "20 µm")],
                         ids=["below", "above"])
def test_length_just_outside_range_is_refused(length, shown, bound):
    assert_names(refusal(lambda: pair(lp=length)), "TLPair.lp", shown, bound)


@pytest.mark.parametrize("length", [0.35e-6, 20e-6], ids=["least", "greatest"])
def test_length_at_range_end_passes(length):
    assert pair(lp=length).lp == length


def test_range_ends_are_the_kits():
    device = KIT.device("pmos")
    assert (device.lmin, device.lmax) == (0.35e-6, 20e-6)


@pytest.mark.parametrize("value, shown", [
    (float("nan"), "nan"),
    (float("inf"), "inf"),
    (float("-inf"), "-inf"),
    (True, "True"),
    (None, "None"),
    ("abc", "'abc'"),
    ("0.7 furlongs", "1.40818e+08 µm"),
], ids=["nan", "inf", "minus_inf", "true", "none", "abc", "furlongs"])
def test_not_a_width_is_refused(value, shown):
    assert_names(refusal(lambda: pair(wn=value)), "TLPair.wn", shown)


@pytest.mark.parametrize("text", [
    "um", "0.5 um 3", "2 0.25 um", "__import__('os')", "(0.5 um", "1/0 um", "nan um", "", "0.5", "0.5 u m", "0.5 xyz",
], ids=["unit_only", "trailing_number", "leading_number", "expression", "open_bracket", "division", "nan", "empty",
        "number_only", "two_units", "unknown_unit"])
def test_string_not_one_number_and_one_unit_is_refused(text):
    assert_names(refusal(lambda: pair(wn=text)), "TLPair.wn", repr(text), "one number and one unit")


@pytest.mark.parametrize("text", ["0.7um", " 0.7 um ", "+0.7 um", ".7e0 um", "0.7 µm", "700 nm", "0.7 micrometer"])
def test_string_of_one_number_and_one_unit_passes(text):
    assert pair(wn=text) == pair()


def test_string_of_infinite_width_is_refused():
    assert_names(refusal(lambda: pair(wn="1e999 um")), "TLPair.wn", "'1e999 um'", "finite")


def test_string_of_wrong_dimension_shows_it_as_typed():
    assert_names(refusal(lambda: pair(wn="0.7 uA")), "TLPair.wn", "'0.7 uA'", "[current]")


def test_quantity_of_users_own_registry_passes():
    own = pint.UnitRegistry()
    assert pair(wn=own.Quantity(0.7, "um")) == pair()
    assert loop(ib=own.Quantity(10, "uA")) == loop()


def test_quantity_of_users_own_registry_with_wrong_dimension_is_refused():
    own = pint.UnitRegistry()
    assert_names(refusal(lambda: pair(wn=own.Quantity(0.7, "uA"))), "TLPair.wn", "0.7 µA", "[current]")


@pytest.mark.parametrize("value, words", [
    (Quantity(float("nan"), "um"), "finite"),
    (Quantity(numpy.array([0.7, 0.8]), "um"), "one quantity"),
], ids=["nan", "array"])
def test_quantity_not_one_finite_width_is_refused(value, words):
    assert_names(refusal(lambda: pair(wn=value)), "TLPair.wn", words)


def test_string_outside_range_shows_it_as_typed():
    assert_names(refusal(lambda: pair(wn="0.7 mm")), "TLPair.wn = '0.7 mm', that is 700 µm,", "100 µm")


def test_value_of_long_repr_is_named_by_its_type_and_kit():
    text = refusal(lambda: loop(ib=KIT))
    assert_names(text, "SquaringLoop.ib = a Kit named sky130 is not a number in A")
    assert len(text) < 100


def test_value_of_short_repr_is_shown_whole():
    assert_names(refusal(lambda: loop(ib=[1])), "SquaringLoop.ib = [1] is not a number in A")
