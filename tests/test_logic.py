# Liberty Boolean function tests

import itertools
import re

import pytest

from ifsense.arcs.logic import (LogicError, difference, equivalent, evaluate, expression, parse, sdf_condition,
                                truth_table, variables)

MUX = "SCE&SCD | !SCE&D"
MUX_NAMES = ("SCE", "SCD", "D")

EQUAL = [
    ("(SCE*SCD)+(!SCE*D)", MUX),
    ("A B + C'", "(A&B)|!C"),
    ("!(A|B)", "!A&!B"),
    ("A^B", "A&!B|!A&B"),
    ("(A)(B)", "A&B"),
    ("(A+B)'", "!A !B"),
]
UNEQUAL = [
    ("D", "!D"),
    (MUX, "SCE&D | !SCE&SCD"),
    ("A^B", "A|B"),
]
PRECEDENCE = [
    ("A+B*C", "A|(B&C)", "(A|B)&C"),
    ("!A*B", "(!A)&B", "!(A&B)"),
    ("A*B^C", "A&(B^C)", "(A&B)^C"),
    ("A+B^C", "A|(B^C)", "(A|B)^C"),
]
GARBLED = ["", "  ", '""', "A &", "(A|B", "A|B)", "A && B", "A # B", "|A", "()", "A !", "A + 2"]


def ones_of(text, names=None):
    names = names or variables(text)
    rows = itertools.product((0, 1), repeat=len(names))
    return names, {row for row, value in zip(rows, truth_table(text, names)) if value}


def written(names, ones):
    text = expression(names, ones)
    print(f"  {names} ones {sorted(ones)} -> {text}")
    return text


@pytest.mark.parametrize("first, second", EQUAL)
def test_equal_forms_match(first, second):
    print(f"compare {first!r} with {second!r}")
    assert equivalent(first, second)
    assert equivalent(second, first)


def test_quoted_text_with_renamed_node():
    print("compare quoted '\"CLK * int_GATE\"' with 'CLK&IQ', int_GATE renamed to IQ")
    assert equivalent("CLK&IQ", '"CLK * int_GATE"', rename={"int_GATE": "IQ"})
    assert not equivalent("CLK&IQ", '"CLK * int_GATE"')


@pytest.mark.parametrize("first, second", UNEQUAL)
def test_unequal_forms_differ_both_ways(first, second):
    print(f"compare {first!r} with {second!r} in both orders")
    assert not equivalent(first, second)
    assert not equivalent(second, first)


@pytest.mark.parametrize("text, meant, other", PRECEDENCE)
def test_precedence(text, meant, other):
    print(f"{text!r} reads as {meant!r}, not {other!r}")
    assert equivalent(text, meant)
    assert not equivalent(text, other)


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_text_raises(text):
    with pytest.raises(LogicError) as caught:
        parse(text)
    print(f"{text!r}: {caught.value}")
    assert "\n" not in str(caught.value)


def test_names_and_levels():
    print("read bus names and evaluate with every level given")
    assert variables("A[0] & !B[1] | A[0]'") == ("A[0]", "B[1]")
    assert evaluate(MUX, {"SCE": 1, "SCD": 0, "D": 1}) == 0
    assert evaluate('"(SCE*SCD)+(!SCE*D)"', {"SCE": 0, "SCD": 0, "D": 1}) == 1


def test_missing_level_raises():
    print("evaluate the mux without a level for D")
    with pytest.raises(LogicError, match="D"):
        evaluate(MUX, {"SCE": 0, "SCD": 1})
    with pytest.raises(LogicError, match="SCE"):
        truth_table(MUX, ("SCD", "D"))


@pytest.mark.parametrize("text", sorted({text for pair in EQUAL + UNEQUAL for text in pair}))
def test_written_cover_round_trips(text):
    print(f"write {text!r} back as a sum of products")
    assert equivalent(written(*ones_of(text)), text)


def test_mux_and_single_variable_covers():
    print("products sort by literal count, then by name order with the true literal first")
    assert written(*ones_of(MUX, MUX_NAMES)) == "SCE&SCD | !SCE&D"
    assert written(*ones_of("D")) == "D"
    assert written(*ones_of("!D | D&E")) == "!D | E"


def test_constants():
    print("write constant functions")
    assert written(*ones_of("A&!A", ("A",))) == "0"
    assert written(*ones_of("A|!A", ("A",))) == "1"
    assert written(("A", "B"), set()) == "0"


def test_cyclic_cover_needs_three_products():
    print("choose among the six primes of a cyclic function")
    cyclic = {row for index, row in enumerate(itertools.product((0, 1), repeat=3)) if index in {0, 1, 2, 5, 6, 7}}
    assert written(("A", "B", "C"), cyclic) == "A&B | !A&!C | !B&C"

    # widen it to four variables with A held low
    text = written(("A", "B", "C", "D"), {(0,) + row for row in cyclic})
    assert text == "!A&B&C | !A&!B&!D | !A&!C&D"
    assert len(text.split(" | ")) == 3


def test_boolean_difference():
    print(f"difference of {MUX!r} over {MUX_NAMES}")
    found = {name: difference(MUX, name, MUX_NAMES) for name in MUX_NAMES}
    print(f"  {found}")
    assert found["D"] == "!SCE"
    assert found["SCD"] == "SCE"
    assert equivalent(found["SCE"], "D^SCD")
    assert "SCE" not in variables(found["SCE"])
    assert difference("D", "D", ("D",)) == "1"


SDF_FORMS = [
    ("!SCE", "SCE == 1'b0"),
    ("SCE", "SCE == 1'b1"),
    ("SCD&!D", "SCD == 1'b1 && D == 1'b0"),
    ("SCD&!D | !SCD&D", "SCD == 1'b1 && D == 1'b0 || SCD == 1'b0 && D == 1'b1"),
    ("CLK | !GATE&D", "CLK == 1'b1 || GATE == 1'b0 && D == 1'b1"),
    ('"!CLK&RESET_B"', "CLK == 1'b0 && RESET_B == 1'b1"),
    ("(A|B)&!C", "(A == 1'b1 || B == 1'b1) && C == 1'b0"),
    ("!(A&B)", "!(A == 1'b1 && B == 1'b1)"),
]


def liberty_form(condition):
    """An SDF condition read back as a Liberty function, to compare it with the when."""
    for sdf, liberty in (("== 1'b1", ""), ("&&", "&"), ("||", "|")):
        condition = condition.replace(sdf, liberty)
    return re.sub(r"(\w+) == 1'b0", r"!\1", condition)


@pytest.mark.parametrize("when, sdf", SDF_FORMS)
def test_sdf_condition_forms(when, sdf):
    found = sdf_condition(when)
    print(f"when {when} -> sdf_cond {found}")
    assert found == sdf
    assert equivalent(liberty_form(found), when)


@pytest.mark.parametrize("text", ["SCD&!D |", "(SCE", "SCE && D", "D^SCD", "1", ""])
def test_sdf_condition_of_a_garbled_or_unwritable_when_raises(text):
    with pytest.raises(LogicError) as caught:
        sdf_condition(text)
    print(f"{text!r}: {caught.value}")
