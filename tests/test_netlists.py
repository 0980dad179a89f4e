"""The hand-written netlists keep ngspice's comment form.

ngspice and the sign-off's netlist reader take a '$' as the start of an
in-line comment only after white space; a '$' written straight after a
value leaves the comment's words on the device line, where the last word
is read as the subcircuit's name.
"""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLISTS = sorted(list((ROOT / "spice").glob("*.spice"))
                  + list((ROOT / "benches").glob("*.sp*")))
GLUED = re.compile(r"\S\$(\s|$)")  # "$n" and "$&x" are control-language values


def glued_comments(text):
    """Line numbers whose in-line '$' comment follows a non-space."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("*"):
            continue
        if GLUED.search(line):
            found.append(number)
    return found


def test_finds_a_glued_comment():
    assert glued_comments("XP Y A VDD VDD pfet w=1 ps=2.58$ note\n") == [1]
    assert glued_comments("XP Y A VDD VDD pfet w=1 ps=2.58 $ note\n") == []
    assert glued_comments("* a comment with w=1$ inside\n") == []
    assert glued_comments("let cap[$n] = ($n + 1)*x/dt\n") == []
    assert glued_comments("XN Y A VSS VSS nfet w=1$\n") == [1]


def test_netlists_are_found():
    assert any(p.name == "phase_select.spice" for p in NETLISTS)


def test_no_glued_comment_in_a_netlist():
    bad = {p.name: glued_comments(p.read_text()) for p in NETLISTS}
    assert {k: v for k, v in bad.items() if v} == {}
