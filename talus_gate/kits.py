# ---------------------------------------------------------------------------
# kits.py : process kit facts used by the generators
# ---------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    vdd: float
    grid: float
    pfet: str
    nfet: str
    mim: str
    model_lib: str
    stdcell_spice: str
    stdcell_prefix: str
    mim_area_cap: float         # F/um2, typical
    mim_perimeter_cap: float    # F/um, typical
    mim_min_side: float         # um
    gate_cap: float             # F/um2, oxide capacitance of the pFET

    def path(self, relative):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.pdk / relative


KITS = {
    "sky130": Kit(
        name="sky130",
        pdk="sky130A",
        vdd=1.8,
        grid=0.005,
        pfet="sky130_fd_pr__pfet_01v8",
        nfet="sky130_fd_pr__nfet_01v8",
        mim="sky130_fd_pr__cap_mim_m3_1",
        model_lib="libs.tech/combined/sky130.lib.spice",
        stdcell_spice="libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        stdcell_prefix="sky130_fd_sc_hd__",
        mim_area_cap=2.00e-15,
        mim_perimeter_cap=0.19e-15,
        mim_min_side=2.0,
        gate_cap=3.9 * 8.854e-18 / 4.23e-3,
    ),
}


def get_kit(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}' (known: {known})")
    kit = KITS[name]
    if not kit.path("").is_dir():
        raise KitError(f"kit '{name}' is not installed: {kit.path('')} is missing")
    return kit
