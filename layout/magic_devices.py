# Magic device generator driver

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

MAGICRC = Path("ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
KINDS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    w: int
    l: int

    @property
    def cell_name(self):
        return f"{self.kind}_w{self.w}_l{self.l}"


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    path = Path(root) / MAGICRC
    if not path.is_file():
        raise DeviceError(f"no magicrc at {path}")
    return path


def tcl_script(devices):
    lines = ["drc off", "snap internal"]
    for device in devices:
        if device.kind not in KINDS:
            raise DeviceError(f"no generator for {device.kind}")

        # Leave contacts to klayout.db
        params = (f"w {device.w / 1000:.3f} l {device.l / 1000:.3f} nf 1 m 1 "
                  "topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0")
        lines += [
            f"load {device.cell_name} -silent",
            "box 0 0 0 0",
            f"set params [dict merge [sg13g2::{device.kind}_defaults] {{{params}}}]",
            f"sg13g2::{device.kind}_draw $params",
            f"save {device.cell_name}",
            f"gds write {device.cell_name}.gds",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(devices, run_dir):
    """Run Magic once for every distinct device and return {Device: klayout Cell layout}."""
    devices = sorted(set(devices), key=lambda device: device.cell_name)
    script_text = tcl_script(devices)

    # Clear the run folder
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    script = run_dir / "devices.tcl"
    script.write_text(script_text)
    if shutil.which("magic") is None:
        raise DeviceError("magic is not on PATH")

    # Run Magic in batch
    log = run_dir / "magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())],
            cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise DeviceError(f"magic exited {result.returncode}, see {log}")

    # Read each device back
    generated = {}
    for device in devices:
        path = run_dir / f"{device.cell_name}.gds"
        if not path.is_file():
            raise DeviceError(f"magic wrote no {path.name}, see {log}")
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.cell(device.cell_name)
        if cell is None or cell.bbox().empty():
            raise DeviceError(f"{path.name} holds no {device.cell_name}")
        generated[device] = layout
    return generated
