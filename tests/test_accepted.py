import math
import re
import textwrap

import pytest

from lithe_sigma.kit import models, sky130
from lithe_sigma.spice import accepted
from lithe_sigma.spice.accepted import ACCEPTED, AcceptedError, allowed
from lithe_sigma.spice.ngspice import sorted_lines
from test_ngspice import PRELUDE, child

TT = "tt_025C_1v80"
ETA0 = "Warning: Eta0 = -0.00627131 is negative."
NFET = "Checking parameters for BSIM 4.5 model xb:nshort_model.40"
PFET = "Checking parameters for BSIM 4.5 model xa:phighvt_model.40"


def accepts(patterns, lines):
    bad, taken = sorted_lines(lines, accept=patterns)
    return not bad and len(taken) == sum(1 for line in lines if line.startswith(("Warning", "Fatal")))


# the list

def test_every_entry_names_its_card_and_a_length_for_every_corner():
    for entry in ACCEPTED:
        assert set(entry.shortest_um) == set(sky130.CORNERS)
        assert entry.reason.strip() and re.compile(entry.warning)
        for corner in sky130.CORNERS.values():
            assert models._cards(models._subckt(entry.device, models._kit(corner.process)))[0] == entry.card


def test_eta0_is_accepted_down_to_its_length_and_not_past_it():
    entry = ACCEPTED[0]
    for corner, least in entry.shortest_um.items():
        assert allowed({"nfet_01v8": least}, corner) == [entry.pattern()]
        assert allowed({"nfet_01v8": least + 0.04}, corner) == [entry.pattern()]
        assert allowed({"nfet_01v8": least - 1e-6}, corner) == []
    assert accepts(allowed({"nfet_01v8": 0.103}, TT), [NFET, ETA0])
    assert not accepts(allowed({"nfet_01v8": 0.102}, TT), [NFET, ETA0])


def test_the_kit_prefix_names_the_same_device():
    assert allowed({"sky130_fd_pr__nfet_01v8": 0.15}, TT) == allowed({"nfet_01v8": 0.15}, TT) != []


def test_an_unknown_device_gets_nothing():
    assert allowed({"nfet_01v8_lvt": 0.15}, TT) == []
    assert allowed({"pfet_01v8_hvt": 0.15}, TT) == []
    assert allowed({}, TT) == []
    assert allowed({"pfet_01v8_hvt": 0.15, "nfet_01v8": 0.149}, TT) == [ACCEPTED[0].pattern()]


def test_the_pattern_takes_only_its_own_card_and_text():
    patterns = allowed({"nfet_01v8": 0.15}, TT)
    assert accepts(patterns, [NFET, ETA0, NFET.replace("xb:", "xa:"), ETA0])
    # the same text from another device's card
    assert not accepts(patterns, [PFET, ETA0])
    # no card named above it
    assert not accepts(patterns, [ETA0])
    assert not accepts(patterns, [NFET, "Doing analysis at TEMP = 25.000000", ETA0])
    for other in ("Warning: Pdibl1 = -0.00887863 is negative.", "Warning: Eta0 = 0.1 is negative.",
                  "Warning: Eta0 = -0.1 is negative. Warning: Pclm = -1 is negative."):
        assert not accepts(patterns, [NFET, other])


def test_a_fatal_line_is_never_accepted():
    lines = [NFET, "Fatal: Pclm = -0.00500603 is not positive.", ETA0]
    bad, taken = sorted_lines(lines, accept=[r"Pclm", r"Eta0"])
    assert bad == [lines[1]] and taken == ["nshort_model.40: " + ETA0]
    bad, _ = sorted_lines([NFET, "Fatal: Eta0 = -0.1 is negative."], accept=[r"Eta0", r"."])
    assert bad == ["Fatal: Eta0 = -0.1 is negative."]


@pytest.mark.parametrize("shortest, corner", [
    ({"nfet_01v8": -0.15}, TT),
    ({"nfet_01v8": 0.0}, TT),
    ({"nfet_01v8": math.nan}, TT),
    ({"nfet_01v8": math.inf}, TT),
    ({"nfet_01v8": "0.15um"}, TT),
    ({"nfet_01v8": None}, TT),
    ({"nfet_01v8": True}, TT),
    ({"nfet 01v8": 0.15}, TT),
    ({3: 0.15}, TT),
    ({"nfet_01v8": 0.15, "sky130_fd_pr__nfet_01v8": 0.15}, TT),
    ([("nfet_01v8", 0.15)], TT),
    (None, TT),
    ({"nfet_01v8": 0.15}, "tt"),
    ({"nfet_01v8": 0.15}, "nokit_025C_1v80"),
    ({"nfet_01v8": 0.15}, sky130.corner(TT)),
    ({"nfet_01v8": 0.15}, None),
])
def test_garbled_input_fails(shortest, corner):
    with pytest.raises(AcceptedError):
        allowed(shortest, corner)


# the binding

TWINS = """* nfet_01v8 twins
{models}
.param l_dut=0.15
Vda da 0 1.8
Vdb db 0 1.8
Vg g 0 1.8
Xa da g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l={{l_dut}}
Xb db g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l={{l_dut}}
.op
.end
"""


def test_a_run_passes_with_its_accepted_warning_and_fails_without(tmp_path):
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("LITHE_CACHE", str(tmp_path / "cache"))
        library = models.model_library(sky130.corner(TT), {"nfet_01v8": [(0.65, 0.1, 0.15)]}, lowered_to=0.099)
    deck = TWINS.format(models=models.include_line(library))
    code = PRELUDE + textwrap.dedent(f"""
        from lithe_sigma.spice import accepted
        ng.command("unset ng_nomodcheck")
        deck = {deck!r}
        out = {{}}
        def attempt(key, length, patterns):
            ng.load(deck)
            try:
                ng.run({{"l_dut": length}}, accept=patterns)
                out[key] = {{"accepted": ng.accepted, "current": abs(float(ng.vector("vda#branch")[0]))}}
            except NgspiceError as e:
                out[key] = {{"raised": str(e), "lines": list(e.lines)}}
        attempt("inside", 0.148, accepted.allowed({{"nfet_01v8": 0.148}}, {TT!r}))
        attempt("without", 0.148, [])
        attempt("fatal", 0.102, accepted.allowed({{"nfet_01v8": 0.103}}, {TT!r}) + [r"Pclm", r"."])
        result(out)
        """)
    out = child(code, tmp_path)
    print(out)
    inside = out["inside"]
    assert inside["current"] > 0 and len(inside["accepted"]) == 2
    assert all(re.fullmatch(r"nshort_model\.\d+: Warning: Eta0 = -[0-9.e-]+ is negative\.", a) for a in inside["accepted"])
    assert "Eta0" in out["without"]["raised"]
    assert "Pclm" in out["fatal"]["raised"] and any(l.startswith("Fatal") for l in out["fatal"]["lines"])
