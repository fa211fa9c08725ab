# Drive and up-shifter standby bench arithmetic

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dimrail import ngspice  # noqa: E402

DRIVE = ROOT / "benches" / "drive_x2.sp"
STANDBY = ROOT / "benches" / "lsup_standby.sp"
VDD, VDDH = 1.2, 3.3
LOADS = {"x1": 15e-15, "x2": 60e-15, "x1 heavy": 60e-15}


# Drive bench

def switched(cell, pins, high, threshold, r_up, r_down):
    """Stand-in whose output charges its load through r_up while A is high and discharges it
    through r_down while A is low, so each edge takes ln 2 R C to half swing."""
    ground = pins[-1]
    return f"""* stand-in
.subckt {cell} {' '.join(pins)}
vhigh top {ground} {high}
s_up top Y A {ground} pull_up
s_down Y {ground} {ground} A pull_down
.model pull_up sw vt={threshold} vh=0 ron={r_up} roff=1e15
.model pull_down sw vt={-threshold} vh=0 ron={r_down} roff=1e15
.ends
"""


def drive_run(tmp_path, up, down):
    stubs = (switched("di_lsup_x1", ("A", "Y", "VDD", "VDDH", "VSS"), VDDH, VDD / 2, *up["x1"])
             + switched("di_lsup_x2", ("A", "Y", "VDD", "VDDH", "VSS"), VDDH, VDD / 2, *up["x2"])
             + switched("di_lsdn_x1", ("A", "Y", "VDD", "VSS"), VDD, VDDH / 2, *down["x1"])
             + switched("di_lsdn_x2", ("A", "Y", "VDD", "VSS"), VDD, VDDH / 2, *down["x2"]))
    deck = DRIVE.read_text().replace(".control", stubs + ".control", 1)
    return ngspice.run(deck, tmp_path / "run").figures


def worst_ratio(resistors, against="x1"):
    """x2 over x1 at the worse edge; the x1 stand-in drives its own load or, heavy, the x2 load."""
    rise = resistors["x2"][0] * LOADS["x2"] / (resistors["x1"][0] * LOADS[against])
    fall = resistors["x2"][1] * LOADS["x2"] / (resistors["x1"][1] * LOADS[against])
    return max(rise, fall), "rise" if rise > fall else "fall"


# The up pair is worse rising and the down pair worse falling, then the other way round
SLOW_RISE = {"x1": (10e3, 10e3), "x2": (6e3, 3e3)}
SLOW_FALL = {"x1": (10e3, 10e3), "x2": (3e3, 6e3)}


@pytest.mark.parametrize("up, down", [(SLOW_RISE, SLOW_FALL), (SLOW_FALL, SLOW_RISE)])
def test_drive_bench_takes_worse_edge(tmp_path, up, down):
    print(f"running the drive bench on switched stand-ins, up {up}, down {down}")
    figures = drive_run(tmp_path, up, down)
    for name, resistors, against in (("lsup_x2_drive", up, "x1"), ("lsdn_x2_drive", down, "x1"),
                                     ("lsup_x2_gain", up, "x1 heavy"), ("lsdn_x2_gain", down, "x1 heavy")):
        ratio, edge = worst_ratio(resistors, against)
        print(f"  {name}: bench {figures[name]:.4f}, by hand {ratio:.4f} ({edge})")
        assert figures[name] == pytest.approx(ratio, rel=0.02)

    # One edge by hand: ln 2 R C from the input's half swing
    by_hand = math.log(2) * up["x1"][0] * LOADS["x1"] * 1e12
    print(f"  up x1 rise: bench {figures['up1_rise_ps']:.2f} ps, by hand {by_hand:.2f} ps")
    assert figures["up1_rise_ps"] == pytest.approx(by_hand, rel=0.03)


def test_drive_bench_without_cells(tmp_path):
    print("running the drive bench with no cells to simulate")
    with pytest.raises(ngspice.SpiceError):
        ngspice.run(DRIVE.read_text(), tmp_path / "run", wanted=("lsup_x2_drive",))


# Up-shifter standby bench

R_OFF = 1e15


def leaky(cell, r_vdd, r_vddh, r_a, r_low):
    """Stand-in: resistors from VDD, VDDH and A to VSS, so every source's power shows, and a
    switch from VDDH to VSS that closes through r_low while A is low."""
    return f"""* stand-in
.subckt {cell} A Y VDD VDDH VSS
r_vdd VDD VSS {r_vdd}
r_vddh VDDH VSS {r_vddh}
r_a A VSS {r_a}
r_y Y VSS 1e12
s_low VDDH VSS VSS A while_low
.model while_low sw vt={-VDD / 2} vh=0 ron={r_low} roff={R_OFF}
.ends
"""


def standby_power(r_vdd, r_vddh, r_a, r_low):
    shared = VDD ** 2 / r_vdd + VDDH ** 2 / r_vddh
    return {"a0": (shared + VDDH ** 2 / r_low) * 1e12,
            "a1": (shared + VDD ** 2 / r_a + VDDH ** 2 / R_OFF) * 1e12}


# The x1 stand-in is worst with A low and the x2 stand-in with A high, then the other way round
WORST_A0 = (1e11, 1e12, 1e11, 2e11)
WORST_A1 = (2e11, 5e11, 2e10, 1e12)


@pytest.mark.parametrize("x1, x2, worst", [(WORST_A0, WORST_A1, ("a0", "a1")), (WORST_A1, WORST_A0, ("a1", "a0"))],
                         ids=["x1_a0", "x1_a1"])
def test_lsup_standby_arithmetic(tmp_path, x1, x2, worst):
    print(f"running the up-shifter standby bench on stand-ins {x1} and {x2}")
    deck = STANDBY.read_text().replace(".control", leaky("di_lsup_x1", *x1) + leaky("di_lsup_x2", *x2)
                                       + ".control", 1)
    figures = ngspice.run(deck, tmp_path / "run").figures
    power, power_x2 = standby_power(*x1), standby_power(*x2)
    print(f"  bench {figures}, by hand {power} and {power_x2}")
    for state in ("a0", "a1"):
        assert figures[f"leak_{state}_pw"] == pytest.approx(power[state], rel=1e-6)
        assert figures[f"leak_x2_{state}_pw"] == pytest.approx(power_x2[state], rel=1e-6)

    # Check that the stand-ins order the states as meant, far apart, before the bench's pick
    for states, expected in ((power, worst[0]), (power_x2, worst[1])):
        other = "a1" if expected == "a0" else "a0"
        assert states[expected] > 1.5 * states[other]
    assert figures["leak_worst_pw"] == pytest.approx(power[worst[0]], rel=1e-6)
    assert figures["leak_worst_x2_pw"] == pytest.approx(power_x2[worst[1]], rel=1e-6)
