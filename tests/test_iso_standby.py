# Standby leakage bench arithmetic

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dimrail import ngspice  # noqa: E402

BENCH = ROOT / "benches" / "iso_standby.sp"
VDD = 1.2
STATES = ("a0_iso0", "a1_iso0", "a0_iso1", "a1_iso1")


def stub(r_vdd, r_a, r_iso, r_vdd_a, r_vdd_iso, cell="di_iso_lo_x1"):
    """Resistor stand-in for a cell, so every state's power is V^2/R."""
    return f"""* resistor stand-in
.subckt {cell} A ISO_N Y VDD VSS
r_vdd VDD VSS {r_vdd}
r_a A VSS {r_a}
r_iso ISO_N VSS {r_iso}
r_vdd_a VDD A {r_vdd_a}
r_vdd_iso VDD ISO_N {r_vdd_iso}
r_y Y VSS 1e12
.ends
"""


def expected(r_vdd, r_a, r_iso, r_vdd_a, r_vdd_iso):
    """Power delivered by every source in each state; an input at 0 V returns current for free."""
    power = {}
    for state in STATES:
        a = VDD if state.startswith("a1") else 0.0
        iso = VDD if state.endswith("iso1") else 0.0
        total = (VDD ** 2 / r_vdd + a ** 2 / r_a + iso ** 2 / r_iso
                 + (VDD - a) * VDD / r_vdd_a + (VDD - iso) * VDD / r_vdd_iso)
        power[state] = total * 1e12
    return power


def floating(r_vdd, r_a, r_iso, r_vdd_a, r_vdd_iso):
    """Power with ISO_N at 0 V and A left to the divider of r_vdd_a and r_a."""
    return (VDD ** 2 / r_vdd + VDD ** 2 / (r_vdd_a + r_a) + VDD ** 2 / r_vdd_iso) * 1e12


def run_bench(tmp_path, resistors, others=None):
    title, rest = BENCH.read_text().split("\n", 1)
    stubs = stub(*resistors) + stub(*(others or resistors), cell="di_iso_hi_x1")
    try:
        return ngspice.run(f"{title}\n.include stub.sp\n{rest}", tmp_path / "run",
                           files={"stub.sp": stubs}).figures
    except ngspice.SpiceError as error:
        raise RuntimeError(str(error)) from error


CASES = [((1e10, 1e9, 2e9, 1e12, 1e12), "a1_iso1"), ((1e10, 1e12, 1e12, 1e9, 2e9), "a0_iso0"),
         ((1e10, 1e9, 1e12, 1e12, 1e9), "a1_iso0"), ((1e10, 1e12, 1e9, 1e9, 1e12), "a0_iso1")]


# The iso_hi stand-in takes the next case's resistors, so its worst state is another one
@pytest.mark.parametrize("index", range(4))
def test_worst_state_of_each_cell(tmp_path, index):
    (lo, lo_worst), (hi, hi_worst) = CASES[index], CASES[(index + 1) % 4]
    print(f"iso_lo stand-in {lo} worst {lo_worst}, iso_hi stand-in {hi} worst {hi_worst}")
    figures = run_bench(tmp_path, lo, hi)
    for suffix, resistors, worst in (("lo", lo, lo_worst), ("hi", hi, hi_worst)):
        power = expected(*resistors)
        assert max(power, key=power.get) == worst
        for state in STATES:
            assert figures[f"leak_{state}_{suffix}_pw"] == pytest.approx(power[state], rel=1e-3)
        assert figures[f"leak_float_{suffix}_pw"] == pytest.approx(floating(*resistors), rel=1e-3)
        assert figures[f"leak_worst_{suffix}_pw"] == pytest.approx(max(power[worst], floating(*resistors)), rel=1e-3)


@pytest.mark.parametrize("cell, suffix", [("di_iso_lo_x1", "lo"), ("di_iso_hi_x1", "hi")])
def test_floating_state_can_be_worst(tmp_path, cell, suffix):
    # A current from VDD that grows as A leaves the rails, as a gate would draw, makes the
    # floating state the worst; without it a driven state is
    resistors = (1e12, 1e11, 1e12, 1e11, 1e12)
    title, rest = BENCH.read_text().split("\n", 1)
    crowbar = stub(*resistors, cell=cell).replace(
        "r_y Y VSS 1e12", f"r_y Y VSS 1e12\nb_mid VDD VSS i=1e-9*v(A)*({VDD}-v(A))")
    other = "di_iso_hi_x1" if suffix == "lo" else "di_iso_lo_x1"
    figures = ngspice.run(f"{title}\n.include stub.sp\n{rest}", tmp_path / "run",
                          files={"stub.sp": stub(1e10, 1e9, 2e9, 1e12, 1e12, cell=other) + crowbar}).figures
    extra = 1e-9 * (VDD / 2) ** 2 * VDD * 1e12
    print(f"{cell} floating state {figures[f'leak_float_{suffix}_pw']:.2f} pW, by hand "
          f"{floating(*resistors) + extra:.2f} pW, driven states {expected(*resistors)}")
    assert figures[f"leak_float_{suffix}_pw"] == pytest.approx(floating(*resistors) + extra, rel=1e-3)
    assert floating(*resistors) + extra > max(expected(*resistors).values())
    assert figures[f"leak_worst_{suffix}_pw"] == pytest.approx(figures[f"leak_float_{suffix}_pw"], rel=1e-9)
    assert figures[f"leak_worst_{suffix}_pin_a_pct"] == pytest.approx(0, abs=1e-9)


def test_pin_a_share(tmp_path):
    print("pin A share of the worst state against V^2/R")
    resistors = (1e10, 1e9, 1e12, 1e12, 1e9)
    figures = run_bench(tmp_path, resistors)
    power = expected(*resistors)
    share = 100 * (VDD ** 2 / 1e9 * 1e12) / power["a1_iso0"]
    assert figures["leak_worst_lo_pin_a_pct"] == pytest.approx(share, rel=1e-3)


def test_missing_cell_fails(tmp_path):
    print("bench without any cell must fail")
    with pytest.raises(ngspice.SpiceError):
        ngspice.run(BENCH.read_text(), tmp_path / "run", wanted=("leak_worst_lo_pw",))
