"""Functions and arcs from truth tables: the logic piecegrid derives from its DC runs."""

import itertools

import pytest

from piecegrid.logic import NEGATIVE, POSITIVE, TruthTable, arcs, evaluate, function, minterm, vectors


def table(inputs, f):
    return tuple(f(dict(zip(inputs, bits))) for bits in itertools.product((0, 1), repeat=len(inputs)))


@pytest.mark.parametrize("inputs,f", [
    (("A", "B"), lambda v: 1 - (v["A"] & v["B"])),
    (("A", "B"), lambda v: 1 - (v["A"] ^ v["B"])),
    (("A", "B", "CIN"), lambda v: v["A"] ^ v["B"] ^ v["CIN"]),
    (("A", "B", "C"), lambda v: int(v["A"] + v["B"] + v["C"] >= 2)),
    (("A0", "A1", "S"), lambda v: 1 - (v["A1"] if v["S"] else v["A0"])),
    (("A1_N", "A2_N", "B1", "B2"), lambda v: (1 - (v["A1_N"] & v["A2_N"])) & (v["B1"] | v["B2"])),
])
def test_function_string_reproduces_truth_table(inputs, f):
    bits = table(inputs, f)
    expr = function(inputs, bits)
    for assign in vectors(inputs):
        assert evaluate(expr, assign) == bits[minterm(inputs, assign)], (expr, assign)


def test_constant_functions():
    assert function(("A",), (0, 0)) == "0"
    assert function(("A",), (1, 1)) == "1"


def test_liberty_operator_precedence():
    # Liberty: inversion, then XOR, then AND, then OR; space is AND; ' is postfix inversion
    assert evaluate("A&B^C", {"A": 1, "B": 1, "C": 1}) == 0      # A & (B^C)
    assert evaluate("A | B & C", {"A": 0, "B": 1, "C": 0}) == 0
    assert evaluate("A B + C'", {"A": 0, "B": 1, "C": 1}) == 0
    assert evaluate("(A B) + C'", {"A": 0, "B": 1, "C": 0}) == 1
    with pytest.raises(ValueError):
        evaluate("(A&B", {"A": 1, "B": 1})


def test_nand_arcs_are_negative_unate_with_one_side_vector():
    t = TruthTable(("A", "B"), {"Y": table(("A", "B"), lambda v: 1 - (v["A"] & v["B"]))})
    found = arcs("nand2", t)
    assert [(a.pin, a.sense, a.side) for a in found] == [("A", NEGATIVE, (("B", 1),)), ("B", NEGATIVE, (("A", 1),))]
    assert found[0].when == "B" and found[0].sdf_cond == "B == 1'b1"


def test_xnor_is_non_unate_one_arc_per_sense():
    t = TruthTable(("A", "B"), {"Y": table(("A", "B"), lambda v: 1 - (v["A"] ^ v["B"]))})
    senses = {(a.pin, a.sense): a.when for a in arcs("xnor2", t)}
    assert senses == {("A", NEGATIVE): "!B", ("A", POSITIVE): "B", ("B", NEGATIVE): "!A", ("B", POSITIVE): "A"}


def test_full_adder_sum_has_two_vectors_per_sense_and_cout_two_vectors():
    ins = ("A", "B", "CIN")
    t = TruthTable(ins, {"COUT": table(ins, lambda v: int(v["A"] + v["B"] + v["CIN"] >= 2)),
                         "SUM": table(ins, lambda v: v["A"] ^ v["B"] ^ v["CIN"])})
    found = arcs("fa", t)
    a_sum = [a for a in found if a.pin == "A" and a.out == "SUM"]
    assert sorted(a.sense for a in a_sum) == [NEGATIVE, NEGATIVE, POSITIVE, POSITIVE]
    a_cout = [a for a in found if a.pin == "A" and a.out == "COUT"]
    assert {a.when for a in a_cout} == {"!B&CIN", "B&!CIN"} and {a.sense for a in a_cout} == {POSITIVE}
