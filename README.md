# Dimrail

Dimrail is a set of circuit-level QA rules for IHP SG13G2 cells that cross between the 1.2 V core supply (VDD) and the 3.3 V I/O supply (VDDH). The kit's DRC and LVS decks prove geometry and connectivity. Dimrail reads the transistor netlist that the kit's KLayout LVS deck extracts and looks for the circuit mistakes that those decks cannot see:

- a pull-down too weak to flip a cross-coupled load
- an NMOS-only pass device handing a weak 1 to a gate
- a node left floating in some input state
- a ratioed path that burns static current

Standby leakage is the quantity that the rules protect.

The rules are proved on the di_ library, a set of level-shifter and isolation cells drawn for the 3.78 um rows of sg13g2_stdcell. The cells are generated from source. Magic's sg13g2 device generators draw the transistors, and klayout.db places and wires them on a row template read from the kit. Every schematic is written directly as CDL.

## Commands

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Magic, KLayout, Netgen, ngspice, OpenROAD and Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) and the sign-off tool `signoff` on your PATH. Both commands create the Python environment in `.venv` on first use.

| command | what it does |
|---|---|
| `make` | Builds every cell's GDS into build/gds and its LEF into build/lef, extracts each cell with `signoff extract` into build/extracted, characterises those netlists at both corners into build/char, writes the Liberty (build/lib) and Verilog (build/verilog) views, and runs `dimrail lib` on the library's cells (build/dimrail/lib.json). Every output is a file with its real sources as prerequisites, so a second `make` does nothing and a changed recipe rebuilds only its own cell. |
| `make check` | Makes what `make` makes, places and routes the two-domain block (`make block`, into build/block), runs the tests with their progress printed, then `signoff run signoff/dimrail.toml` on what was just built. |

CI runs `.ci/run`, which installs what it needs and calls `make check`. You can also run the commands below on their own.

| command | what it does |
|---|---|
| `make views` | copies rebuilt LEF, Liberty and Verilog files over the committed ones in views/ after a deliberate change |
| `make bench` | times Dimrail on the di_ cells and ten kit cells, and the characterisation of each cell and corner |
| `python -m char.signoff_cells di_iso_lo_x1 di_lsup_x1 di_lsdn_x1 di_iso_latch_x1 di_lsup_x2 di_lsdn_x2 di_iso_hi_x1` | rewrites signoff/cells.toml, the supply and level entries that signoff needs for pins outside the VDD domain, from the intents |
| `python -m char.datasheet` | prints the delay, leakage and area figures that the datasheets quote, into 15 fF or into the load that `--load` gives in pF |
| `python -m layout.tracks views/lef/*.lef` | counts, for every signal pin, the Via1 access points on the platform's Metal2 tracks at each of the seven track phases that a placement can give (see the Pin access page) |

## Dimrail

Dimrail extracts a cell with the kit's KLayout LVS deck (`run_lvs.py --net_only`), evaluates every input state of every supply mode at switch level, and reports the rules that fire. The supplies, pin domains and modes come from the cell's `cells/CELL/intent.toml`. A kit cell gets VDD at 1.2 V, VSS at 0 V and its pin directions from the kit's LEF. A mode that the intent marks `specified = false` (di_lsdn_x1 with VDDH off) is evaluated only when `--mode` names it.

| command | what it does |
|---|---|
| `.venv/bin/dimrail check CELL.gds` | checks one cell; `--cell`, `--intent`, `--mode` and `--json` narrow or record it, and `--netlist` reads a netlist in place of the GDS: the kit deck's extraction, the one that `signoff extract` writes, or a CDL schematic, so that a schematic can be checked before its layout exists |
| `.venv/bin/dimrail lib` | checks every cell that the `[library]` table of signoff/dimrail.toml lists, from the layout that it names there, and writes build/dimrail/lib.json (a listed cell without a GDS is named on stderr after the other cells are reported, and gives exit 2) |
| `.venv/bin/dimrail kit` | checks every sg13g2_stdcell cell and writes build/dimrail/kit.json; the findings are explained in doc/findings_sg13g2_stdcell.rst |

The Dimrail rules page describes the five rules (domain, static path, floating, weak level and ratio). `dimrail block` is listed in signoff/pending.

| exit status | meaning |
|---|---|
| 0 | no rule fires |
| 1 | a rule fires |
| 2 | a cell could not be checked (an unreadable GDS or netlist, a failed extraction, an unknown device class, a poly resistor or bipolar device, a MOS outside the range of its model, an intent pin missing from the netlist, a state in which every branch oscillates, or ratio data that cannot be read) |
| 2 | a fight that the ratio rule cannot judge (no known type, no margin, or a write that never settles), after the findings of every other rule are printed |

The ratio rule reads two data files. You rewrite `dimrail/data/unit_currents.csv`, the current per square of each device class at a set of lengths and at the bias of each fight, with `python -m dimrail.unit_currents`. A test compares the committed table with a fresh run. You rerun the ratio margin study (about 1,600 ngspice runs, seven minutes on 8 cores) and rewrite `dimrail/data/margins.toml` with `python benches/studies/ratio_margin.py --write`. You rerun the Pseudo-NMOS output level study (32 ngspice runs, a few seconds) with `python benches/studies/vol.py`.

Every ngspice run of the project goes through `dimrail/ngspice.py`. It gives each run a folder of its own with a one-thread `.spiceinit` and keeps the log there. It refuses a failed run or a missing figure with the name of its deck.

## Sign-off

`signoff` is the project's sign-off tool and is installed on the machine, not in this repository. It runs the kit's DRC on each cell and on abutted cells, LVS against the CDL, parasitic extraction, the LEF, originality, Liberty and re-simulation checks, and the project's own benches. Its configuration is signoff/dimrail.toml, which includes the locked limits in signoff/dimrail.limits.toml. Every check that is not met yet, and every cell, rule, view, study, fault case and block that is not built yet, stands in signoff/pending with its reason.

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout

| folder | contents |
|---|---|
| cells/CELL/ | CELL.cdl (schematic), CELL.py (layout recipe), intent.toml (supplies, pin domains, function, modes) |
| layout/ | row template from the kit, the LEF reader, VDDH island bounds, Magic device generator driver, klayout.db cell builder, pin access count |
| dimrail/ | the QA rules: intent reader, netlist reader, switch graph, state evaluation, rules and command line, and the one ngspice runner that every part uses |
| char/ | characterisation (corners and arcs, ngspice decks, the setup and hold search, tables and the command line), LEF, Liberty and Verilog writers, Liberty reader and the signoff cell entries |
| views/ | committed LEF, Liberty (tt and ss) and Verilog views, each naming its generator |
| benches/ | SPICE benches that signoff runs, and study decks in benches/studies |
| block/ | the two-domain block: RTL, constraints, flow configuration, shifter placement and VDDH wiring |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | the rules, cell datasheets, pin access on the routing tracks, the two-domain block, findings on sg13g2_stdcell and the design review record |
| tests/ | pytest suites; tests/cases holds inputs written here, tests/fixtures files taken from elsewhere |
