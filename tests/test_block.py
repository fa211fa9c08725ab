# Routed block tests

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dimrail.netlist import NetlistError, block_cells, extract  # noqa: E402
from layout.island import read_rules  # noqa: E402
from layout.kit_bounds import read_kit  # noqa: E402
from layout.wells import WellError, island_spacing, placed_islands  # noqa: E402

RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "dimrail_block" / "base"
TOP = "dimrail_block"
ROW_HEIGHT = 3780
_COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:FIXED|PLACED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)\s*;")


def components(path):
    """Placed components of a DEF file by name: master, x, y and orientation."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} does not exist; run make block first")
    found = {}
    for line in Path(path).read_text().splitlines():
        match = _COMPONENT.match(line)
        if match:
            name, master, x, y, orient = match.groups()
            found[name] = (master, int(x), int(y), orient)
    return found


@pytest.fixture(scope="module")
def placed():
    return components(RESULTS / "6_final.def")


@pytest.fixture(scope="module")
def kit():
    return read_kit()


# Check the facing placements

def test_shifters_face_each_other(placed):
    print("checking shift_0 over shift_1 across one VSS line")
    upper, lower = placed["shift_0"], placed["shift_1"]
    assert upper[0] == lower[0] == "di_lsup_x1"
    assert (upper[3], lower[3]) == ("N", "FS")
    assert upper[1] == lower[1]
    assert lower[2] + ROW_HEIGHT == upper[2]


def test_shifter_faces_flip_flop(placed):
    print("checking shift_2 over the kit flip-flop bank_0 across one VSS line")
    shifter, flop = placed["shift_2"], placed["bank_0"]
    assert flop[0] == "sg13g2_dfrbp_1" and flop[3] == "FS" and shifter[3] == "N"
    assert flop[2] + ROW_HEIGHT == shifter[2]

    # The flip-flop must reach under the island, which starts 3.045 um into the shifter
    assert flop[1] <= shifter[1] + 3045


def test_every_row_cell_is_used(placed):
    masters = {master for master, *_ in placed.values()}
    print(f"finding the di_ cells among {len(placed)} components")
    assert {"di_lsup_x1", "di_iso_lo_x1", "di_lsdn_x1", "di_iso_latch_x1", "di_lsup_x2", "di_lsdn_x2",
            "di_iso_hi_x1"} <= masters


def test_x2_cells_drive_the_heavy_nets(placed, tmp_path):
    print("checking that the x2 shifters drive the loaded output and the reset fan-out")
    assert placed["shift_3"][0] == "di_lsup_x2"
    assert placed["reset_shift"][0] == "di_lsdn_x2"
    loads = output_loads(sta_on_block(tmp_path, ROOT / "block" / "dimrail_block.sdc", REPORT_LOADS))
    print(f"  output loads in pF {loads}")
    assert loads["y[3]"] == pytest.approx(0.04)
    assert all(loads[f"y[{bit}]"] < loads["y[3]"] / 2 for bit in range(3))


def test_iso_hi_holds_the_active_low_bit(placed):
    print("checking that the isolation cell of bit 3, whose safe value is 1, holds 1")
    assert placed["iso_3"][0] == "di_iso_hi_x1"
    assert all(placed[f"iso_{bit}"][0] == "di_iso_lo_x1" for bit in range(3))
    netlist = (ROOT / "block" / "dimrail_block.v").read_text()
    assert "di_iso_hi_x1 iso_3 (.A(q[3]), .ISO_N(iso_n), .Y(held[3]));" in netlist


def test_garbled_def_gives_nothing(tmp_path):
    path = tmp_path / "garbled.def"
    path.write_text("COMPONENTS 1 ;\n - shift_0 di_lsup_x1 + FIXED ( 60480 ) N ;\nEND COMPONENTS\n")
    print("reading a DEF whose only component has half a location")
    assert components(path) == {}
    with pytest.raises(FileNotFoundError, match="run make block"):
        components(tmp_path / "absent.def")


# Measure the VDDH islands against every other well

def test_islands_keep_their_spacing(kit):
    layout = db.Layout()
    layout.read(str(RESULTS / "6_final.gds"))
    top = layout.cell(TOP)
    islands = (placed_islands(layout, top, "di_lsup_x1", kit.template.nwell_bottom)
               + placed_islands(layout, top, "di_lsup_x2", kit.template.nwell_bottom)).merged()
    spacing = read_rules(dbu=layout.dbu)["NW_b1"]
    print(f"measuring {islands.count()} islands of the routed block for {spacing} nm")
    found = island_spacing(layout, top, islands, spacing)
    assert islands.count() >= 4
    assert found.is_empty(), f"first pair {next(found.each())}"


def test_missing_cell_fails(kit):
    layout = db.Layout()
    layout.read(str(RESULTS / "6_final.gds"))
    print("asking for the islands of a cell that the block does not hold")
    with pytest.raises(WellError, match="holds no di_nocell"):
        placed_islands(layout, layout.cell(TOP), "di_nocell", kit.template.nwell_bottom)


# Extract the block hierarchically

def test_deep_extraction_keeps_cells(tmp_path):
    print("extracting the routed block with the kit's LVS deck in deep mode")
    netlist = extract(RESULTS / "6_final.gds", TOP, tmp_path / "run", deep=True)
    counts = block_cells(netlist, TOP)
    print(f"  subcircuits {counts}")
    assert counts["di_lsup_x1"] == 3 and counts["di_iso_lo_x1"] == 3 and counts["sg13g2_dfrbp_1"] == 4
    assert counts["di_iso_hi_x1"] == 1
    assert counts["di_lsup_x2"] == 1 and counts["di_lsdn_x2"] == 1 and counts["di_lsdn_x1"] == 1
    assert counts["di_iso_latch_x1"] == 1


def test_flat_netlist_is_refused():
    print("reading a flat netlist as a block")
    with pytest.raises(NetlistError, match="is flat"):
        block_cells(ROOT / "tests" / "cases" / "dimrail" / "inverter.cir", "inverter")


# Check that the 3.3 V nets reach only the shifters and the ports

_NET = re.compile(r"^\s*-\s+(\S+)((?:\s+\(\s*\S+\s+\S+\s*\))+)")
HIGH_NETS = {"y[0]": "shift_0 Y", "y[1]": "shift_1 Y", "y[2]": "shift_2 Y", "y[3]": "shift_3 Y",
             "rst_n_hv": "reset_shift A", "iso_n_hv": "iso_shift A"}


def nets(path):
    """Connections of each net of a DEF NETS section by name, as 'instance pin' strings."""
    text = Path(path).read_text()
    section = text[text.index("\nNETS "):text.index("\nEND NETS")]
    found = {}
    for line in section.splitlines():
        match = _NET.match(line)
        if match:
            name = match.group(1).replace("\\", "")
            found[name] = sorted(" ".join(pair.split()) for pair in re.findall(r"\(\s*([^()]+?)\s*\)", match.group(2)))
    return found


def test_high_nets_reach_only_shifters():
    connections = nets(RESULTS / "6_final.def")
    for net, pin in HIGH_NETS.items():
        print(f"  {net}: {connections.get(net)}")
        assert connections.get(net) == sorted([f"PIN {net}", pin]), f"{net} reaches another cell"


# Check that the constraints clock the isolation latch

STA_SCRIPT = """read_liberty {kit}
read_liberty {ours}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
check_setup -verbose
report_checks -to [get_pins hold_0/A] -path_delay max -format end
"""
REPORT_LOADS = "report_units\n" + "".join(f"report_net -digits 4 {{y[{bit}]}}\n" for bit in range(4))


def output_loads(output):
    """Load that OpenSTA gives each output port y[n] from the constraints, in pF."""
    assert re.search(r"^\s*capacitance 1pF$", output, re.MULTILINE), "OpenSTA reports capacitance in another unit"
    loads = {port: float(value) for port, value in re.findall(r"^\s*(y\[\d\]) output port pin (\S+)$", output,
                                                               re.MULTILINE)}
    assert sorted(loads) == [f"y[{bit}]" for bit in range(4)], f"OpenSTA reports loads for {sorted(loads)} only"
    return loads


def sta_on_block(tmp_path, sdc, commands=""):
    netlist = RESULTS / "6_final.v"
    assert netlist.is_file(), f"{netlist} does not exist; run make block first"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
               "sg13g2_stdcell_typ_1p20V_25C.lib")
    script = tmp_path / "check.tcl"
    script.write_text(STA_SCRIPT.format(kit=kit, ours=ROOT / "views" / "lib" / "tt" / "dimrail_tt.lib",
                                        netlist=netlist, top=TOP, sdc=sdc) + commands)
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    print(output[-1500:])
    assert result.returncode == 0 and "Error" not in output, output
    return output


def test_latch_is_timed(tmp_path):
    print("checking the routed block's constraints with OpenSTA for an unclocked latch or an untimed endpoint")
    output = sta_on_block(tmp_path, ROOT / "block" / "dimrail_block.sdc")
    assert "unclocked" not in output and "unconstrained" not in output
    assert re.search(r"hold_0/A \(di_iso_latch_x1\)\s+\S+\s+\S+\s+\S+ \(MET\)", output)


def test_load_follows_the_constraints(tmp_path):
    print("checking that OpenSTA gives y[3] the load of every output once its own set_load is left out")
    sdc = tmp_path / "without.sdc"
    sdc.write_text("\n".join(line for line in (ROOT / "block" / "dimrail_block.sdc").read_text().splitlines()
                             if "{y[3]}" not in line) + "\n")
    loads = output_loads(sta_on_block(tmp_path, sdc, REPORT_LOADS))
    print(f"  output loads in pF {loads}")
    assert loads == pytest.approx({f"y[{bit}]": 0.01 for bit in range(4)})
    with pytest.raises(AssertionError, match="loads for"):
        output_loads("capacitance 1pF\n y[3] output port pin 0.0400\n")


def test_latch_without_its_clock_is_reported(tmp_path):
    print("checking that OpenSTA reports the latch once the ISO_N clock is left out")
    sdc = tmp_path / "without.sdc"
    sdc.write_text("\n".join(line for line in (ROOT / "block" / "dimrail_block.sdc").read_text().splitlines()
                             if "hold_0/ISO_N" not in line) + "\n")
    output = sta_on_block(tmp_path, sdc)
    assert "1 unclocked register/latch pin" in output and "hold_0/ISO_N" in output
