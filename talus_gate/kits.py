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
    model_libs: tuple           # (library, section) pairs; {process} is the corner's
    osdi: str                   # folder of compiled models that ngspice loads first, or ""
    unit: str                   # suffix of W and L in a netlist
    stdcell_spice: str
    stdcell_prefix: str
    mim_area_cap: float         # F/um2, typical
    mim_perimeter_cap: float    # F/um, typical
    mim_min_side: float         # um
    gate_cap: float             # F/um2, oxide capacitance of the pFET

    def path(self, relative):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.pdk / relative

    def osdi_files(self):
        return sorted(self.path(self.osdi).glob("*.osdi")) if self.osdi else []

    def mim_capacitance(self, side):
        """Typical capacitance of a square MIM unit of the given side in um."""
        return self.mim_area_cap * side * side + self.mim_perimeter_cap * 4 * side


KITS = {
    "sky130": Kit(
        name="sky130",
        pdk="sky130A",
        vdd=1.8,
        grid=0.005,
        pfet="sky130_fd_pr__pfet_01v8",
        nfet="sky130_fd_pr__nfet_01v8",
        mim="sky130_fd_pr__cap_mim_m3_1",
        model_libs=(("libs.tech/combined/sky130.lib.spice", "{process}"),),
        osdi="",
        unit="",
        stdcell_spice="libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        stdcell_prefix="sky130_fd_sc_hd__",
        mim_area_cap=2.00e-15,
        mim_perimeter_cap=0.19e-15,
        mim_min_side=2.0,
        gate_cap=3.9 * 8.854e-18 / 4.23e-3,
    ),
    "sg13g2": Kit(
        name="sg13g2",
        pdk="ihp-sg13g2",
        vdd=1.2,
        grid=0.005,
        pfet="sg13_hv_pmos",
        nfet="sg13_lv_nmos",
        mim="cap_cmim",
        model_libs=(
            ("libs.tech/ngspice/models/cornerMOSlv.lib", "mos_{process}"),
            ("libs.tech/ngspice/models/cornerMOShv.lib", "mos_{process}"),
            ("libs.tech/ngspice/models/cornerCAP.lib", "cap_typ"),
        ),
        osdi="libs.tech/ngspice/osdi",
        unit="u",
        stdcell_spice="libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        stdcell_prefix="sg13g2_",
        mim_area_cap=1.5e-15,
        mim_perimeter_cap=0.04e-15,
        mim_min_side=2.0,
        gate_cap=3.9 * 8.854e-18 / 6.945e-3,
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
