# Down shifter standby bench arithmetic

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dimrail import ngspice  # noqa: E402

BENCH = ROOT / "benches" / "lsdn_standby.sp"
VDD, VDDH = 1.2, 3.3


def stub(cell, r_vdd, r_a, r_vdd_a, gain):
    """Stand-in for a cell: resistors, and a current from VDD to VSS of gain times (VDDH - A),
    which only a low A draws, so either state can be the worse one."""
    return f"""* stand-in
.subckt {cell} A Y VDD VSS
r_vdd VDD VSS {r_vdd}
r_a A VSS {r_a}
r_vdd_a VDD A {r_vdd_a}
v_ref ref 0 {VDDH}
g_low VDD VSS ref A {gain}
r_y Y VSS 1e12
.ends
"""


def expected(r_vdd, r_a, r_vdd_a, gain):
    """Power delivered by every source in each state, the A source included."""
    power = {}
    for state, a in (("a0", 0.0), ("a1", VDDH)):
        power[state] = (VDD ** 2 / r_vdd + a ** 2 / r_a + (VDD - a) ** 2 / r_vdd_a
                        + VDD * gain * (VDDH - a)) * 1e12
    return power


def run(tmp_path, resistors, others):
    stubs = stub("di_lsdn_x1", *resistors) + stub("di_lsdn_x2", *others)
    deck = BENCH.read_text().replace(".control", stubs + ".control", 1)
    figures = ngspice.run(deck, tmp_path / "run").figures
    return {name: value for name, value in figures.items() if name.startswith("leak_")}


# The worst state is A = 0 in the first stand-in and A = VDDH in the second; x2 takes the other
LOW_WORST, HIGH_WORST = (1e11, 1e13, 1e13, 1e-10), (1e11, 1e11, 1e13, 1e-12)


@pytest.mark.parametrize("resistors, others, worst", [(LOW_WORST, HIGH_WORST, "a0"), (HIGH_WORST, LOW_WORST, "a1")])
def test_bench_arithmetic(tmp_path, resistors, others, worst):
    print(f"running the standby bench on stand-ins with {resistors} for x1 and {others} for x2")
    values = run(tmp_path, resistors, others)
    power, power_x2 = expected(*resistors), expected(*others)
    print(f"  bench {values}, by hand {power} and {power_x2}")
    for state in ("a0", "a1"):
        assert values[f"leak_{state}_pw"] == pytest.approx(power[state], rel=1e-6)
        assert values[f"leak_x2_{state}_pw"] == pytest.approx(power_x2[state], rel=1e-6)
    assert max(power, key=power.get) == worst
    assert max(power_x2, key=power_x2.get) != worst
    assert values["leak_worst_pw"] == pytest.approx(power[worst], rel=1e-6)
    assert values["leak_worst_x2_pw"] == pytest.approx(max(power_x2.values()), rel=1e-6)


def test_bench_without_cell(tmp_path):
    print("running the standby bench with no cell to simulate")
    with pytest.raises(ngspice.SpiceError):
        ngspice.run(BENCH.read_text(), tmp_path / "run", wanted=("leak_worst_pw",))
