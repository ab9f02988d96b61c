import numpy as np
import pytest

from lithe_sigma.device import tables
from lithe_sigma.kit import sky130
from lithe_sigma.spice.ngspice import NgSpice, NgspiceError

TT = sky130.corner("tt_025C_1v80")
DEVICES = (("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0))
# a coarser grid than the tables' own keeps the test short; 1.2 and 2.4 V are on it, where the two
# number parsers of ngspice part in the last bit
STEP = 0.3
V = tables.grid(TT.vdd, STEP)
OMEGA = 2 * np.pi * tables.AC_FREQ


def one_deck_per_source_voltage(device, width, models, vs):
    """The capacitances at one source voltage from a deck per excited terminal rendered at vs, loaded
    and run with its reset, as ac_table took them before it stepped vs by alter."""
    n = len(V)
    points = [(f"{a}_{b}", (vd, vg)) for a, vd in enumerate(V) for b, vg in enumerate(V)]
    out = {q: np.zeros((n, n)) for q in ("Cdd", "Cds", "Csd", "Css")}
    ng = NgSpice.get()
    for excited in ("d", "s"):
        ng.load(tables.ac_deck(TT, device, width, 0.15, models, vs, excited, points))
        ng.run(analysis=f"ac lin 1 {tables.AC_FREQ:g} {tables.AC_FREQ:g}")
        drain, source = ("Cdd", "Csd") if excited == "d" else ("Cds", "Css")
        for a in range(n):
            for b in range(n):
                out[drain][a, b] = -ng.vector_complex(f"vd{a}_{b}#branch")[0].imag / OMEGA
                out[source][a, b] = -ng.vector_complex(f"vs{a}_{b}#branch")[0].imag / OMEGA
    return out


@pytest.mark.parametrize("device,width", DEVICES)
def test_stepped_table_equals_one_deck_per_source_voltage(models, device, width):
    """Both ends of vs and one value between, every (vd, vg), all four capacitances."""
    table = tables.ac_table(TT, device, width, 0.15, models, step=STEP)
    assert np.array_equal(table["V"], V)
    for j in (0, len(V) // 2, len(V) - 1):
        reference = one_deck_per_source_voltage(device, width, models, V[j])
        for name, want in reference.items():
            got = table[name][:, :, j]
            assert np.all(want != 0), (device, name, V[j])
            assert np.allclose(got, want, rtol=1e-9, atol=1e-21), (device, name, V[j], np.max(np.abs(got - want)))


def small_deck(models, excited="d"):
    points = [("0_0", (0.9, 1.8)), ("0_1", (-0.2, 0.3)), ("1_0", (2.4, 2.4))]
    NgSpice.get().load(tables.ac_deck(TT, "nfet_01v8", 0.65, 0.15, models, 0.0, excited, points))
    return points


def test_ac_run_takes_the_named_value(models):
    points = small_deck(models)
    ng = NgSpice.get()
    tables.ac_run(ng, points, "vg0_1")
    for k, _ in points:
        ng.command(f"let difference = @vs{k}[dc] - @vg0_1[dc]")
        assert ng.vector("difference")[0] == 0.0, k
    first = ng.vector_complex("vd0_0#branch")[0]
    tables.ac_run(ng, points, "vg0_0")
    assert ng.vector_complex("vd0_0#branch")[0] != first


@pytest.mark.parametrize("source", ["vg7_7", "vg0_1 extra", "[dc]"])
def test_ac_run_fails_on_a_missing_or_garbled_source(models, source):
    points = small_deck(models)
    with pytest.raises(NgspiceError):
        tables.ac_run(NgSpice.get(), points, source)
