"""Stage capacitance measurement on known capacitors"""

import pytest

from leantrace import cells
from leantrace.ring import capacitance

FAKE = {
    "inv_1": "A VGND VNB VPB VPWR Y",
    "nor2_1": "A B VGND VNB VPB VPWR Y",
}


def test_known_capacitors(build):
    # Linear capacitors around an ideal inverter: 1.5 fF gate, 0.3 fF input to output, 0.4 fF output.
    folder = build / "cells"
    folder.mkdir(parents=True)
    for cell, ports in FAKE.items():
        (folder / f"{cells.full_name(cell)}.spice").write_text(
            f".subckt {cells.full_name(cell)} {ports}\n"
            "c_gate A VGND 1.5f\nc_miller A Y 0.3f\nc_out Y VGND 0.4f\n"
            "b_drive inner VGND v = v(VPWR) - v(A)\nr_drive inner Y 100\n.ends\n")
    print("measuring known capacitors at tt, 27 C, 1.2 and 1.8 V")
    measured = capacitance.measure("tt", 27, [1.2, 1.8])
    for vdd in (1.2, 1.8):
        caps = measured[vdd]["inv_1"]
        print(f"{vdd} V: input {caps.input * 1e15:.4f} fF, Miller {caps.miller * 1e15:.4f} fF, "
              f"load {caps.load * 1e15:.4f} fF")
        # the free output swings the other way, so the Miller capacitor counts twice at the input
        assert caps.input == pytest.approx(1.5e-15 + 2 * 0.3e-15, rel=0.01)
        assert caps.miller == pytest.approx(0.3e-15, rel=0.01)
        assert caps.load == pytest.approx(0.4e-15, rel=0.01)
