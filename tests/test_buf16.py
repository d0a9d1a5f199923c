import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

DECK = """buf16: four of the kit's buf_16 against pa_buf16 of four cells, each into 2 pF
.lib "{kit}/libs.tech/combined/sky130.lib.spice" {corner}
.include "{kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "{root}/spice/pa_ctrl.spice"
.param vdd={vdd}
.temp {temp}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.2n 50p 50p 1n 2n)
xk1 in 0 0 vdd vdd kit sky130_fd_sc_hd__buf_16
xk2 in 0 0 vdd vdd kit sky130_fd_sc_hd__buf_16
xk3 in 0 0 vdd vdd kit sky130_fd_sc_hd__buf_16
xk4 in 0 0 vdd vdd kit sky130_fd_sc_hd__buf_16
ckit kit 0 2p
xown in own vdd 0 pa_buf16 cells=4
cown own 0 2p
.tran 1p 2.5n
.control
run
let top = 0.9*{vdd}
let bottom = 0.1*{vdd}
meas tran kit_rise when v(kit)=$&top rise=1
meas tran own_rise when v(own)=$&top rise=1
meas tran kit_fall when v(kit)=$&bottom fall=1
meas tran own_fall when v(own)=$&bottom fall=1
.endc
.end
"""


@pytest.mark.parametrize("corner, vdd, temp", [("tt", 1.8, 27), ("ss", 1.62, -40)])
def test_merged_buffer_switches_as_the_kits_cells(tmp_path, corner, vdd, temp):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed; the buffer cannot be compared")
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A")
    if not kit.is_dir():
        pytest.fail(f"{kit} is missing; the buffer cannot be compared")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (tmp_path / "buf16.sp").write_text(DECK.format(kit=kit, root=ROOT, corner=corner, vdd=vdd, temp=temp))
    run = subprocess.run(["ngspice", "-b", "buf16.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", run.stdout, re.M)}
    for edge in ("rise", "fall"):
        assert f"kit_{edge}" in found and f"own_{edge}" in found, run.stdout[-2000:]
        assert abs(found[f"own_{edge}"] - found[f"kit_{edge}"]) < 0.1e-12
