"""Process kit facts: paths, device and PCell names, corners, layers and rules of IHP SG13G2."""

from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

NAME = "ihp-sg13g2"
SUPPORTED = (NAME,)


class KitError(RuntimeError):
    pass


def check_name(kit: str) -> str:
    if kit not in SUPPORTED:
        raise KitError(f"unknown kit {kit!r}; supported kits: {', '.join(SUPPORTED)}")
    return kit


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / NAME
    if not path.is_dir():
        raise KitError(f"{path} does not exist; PDK_ROOT must hold {NAME}")
    return path


def ngspice_models() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def spiceinit() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"


def klayout_path() -> Path:
    return pdk_root() / "libs.tech" / "klayout"


def version() -> str:
    """The kit's release heading and a digest of the MOS model files that the tables read."""
    root = pdk_root()
    heading = "no CHANGELOG"
    changelog = root / "CHANGELOG.md"
    if changelog.is_file():
        match = re.search(r"^## (.+)$", changelog.read_text(errors="replace"), re.MULTILINE)
        heading = match.group(1).strip() if match else heading
    digest = hashlib.sha256()
    for name in MOS_MODEL_FILES:
        path = ngspice_models() / name
        if not path.is_file():
            raise KitError(f"{path} does not exist; the kit's MOS models are missing")
        digest.update(path.read_bytes())
    return f"{NAME} {heading}, hv MOS models sha256 {digest.hexdigest()[:16]}"


def ngspice_env() -> dict[str, str]:
    # This machine's PDK defaults to sky130A, and the kit's .spiceinit then finds no models.
    env = dict(os.environ)
    env["PDK"] = NAME
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env


# Devices and their model libraries

PMOS_HV = "sg13_hv_pmos"
NMOS_HV = "sg13_hv_nmos"
RHIGH = "rhigh"
RSIL = "rsil"
CMIM = "cap_cmim"
PTAP = "ptap1"
NTAP = "ntap1"

MOS_LIB = "cornerMOShv.lib"
MOS_MODEL_FILES = (MOS_LIB, "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib")
RES_LIB = "cornerRES.lib"
CAP_LIB = "cornerCAP.lib"

MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
RES_CORNERS = ("res_typ", "res_bcs", "res_wcs")
CAP_CORNERS = ("cap_typ", "cap_bcs", "cap_wcs")
TEMPERATURES = (-40.0, 27.0, 125.0)

# PCells of the SG13_dev library and their parameter names

PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
PCELL = {PMOS_HV: "pmosHV", NMOS_HV: "nmosHV", RHIGH: "rhigh", RSIL: "rsil", CMIM: "cmim",
         PTAP: "ptap1", NTAP: "ntap1"}

# Device limits

HV_PMOS_LMIN = 0.40e-6
HV_NMOS_LMIN = 0.45e-6
LMAX = 10e-6
MOS_LMIN = {PMOS_HV: HV_PMOS_LMIN, NMOS_HV: HV_NMOS_LMIN}
# PSP reports both polarities as magnitudes (ids, vgs, vds and vsb of a PMOS are positive when it
# conducts with its well above the source), so a PMOS bench applies the negated voltages.
MOS_POLARITY = {PMOS_HV: -1, NMOS_HV: +1}
# Mismatch of the kit's hv models (sg13g2_moshv_mismatch.lib): sigma(delvto) = AVT / sqrt(W L)
MOS_AVT = {NMOS_HV: 7.0e-3 * 1e-6, PMOS_HV: 4.5e-3 * 1e-6}    # V*m


def mos_instance(model: str, subcircuit: str = "xm1") -> str:
    """ngspice's name of the PSP device inside one instance of the kit's subcircuit."""
    return f"n.{subcircuit}.n{model}"

MOS_WMIN = 0.30e-6
GRID = 10e-9

RHIGH_SHEET = 1360.0          # ohm/sq, typical
RHIGH_SHEET_BCS = 1020.0
RHIGH_SHEET_WCS = 1700.0
# The rhigh subcircuit passes w - 0.04 um to its r3_cmc model, which takes off another 0.04 um (xw),
# so the simulated width is w - 0.08 um.
RHIGH_DW = 0.08e-6
RHIGH_RZ = 80e-6              # head resistance, ohm*m, rz = RZ / w at each end
RHIGH_TC1 = -2300e-6
RHIGH_WMIN = 0.50e-6
RSIL_SHEET = 7.0              # ohm/sq, typical
RSIL_RZ = 4.5e-6              # head resistance, ohm*m, rz = RZ / w at each end
RHIGH_LMIN = 0.96e-6
# Mismatch of the kit's model (smm_rsh): 5 % of the sheet for 1 um2 of body,
# sigma(dR/R) = MATCH / sqrt((w - DW) * l)
RHIGH_MATCH = 50e-9

CMIM_DENSITY = 1.5e-3         # F/m2
CMIM_PERIMETER = 40e-12       # F/m, sidewall term of the model
CMIM_SIDE_MIN = 1.14e-6
CMIM_AREA_MAX = 5625e-12      # MIM.g
CMIM_CMAX = 8e-12             # largest value that the cmim PCell draws

# Current density, SG13G2 Process Specification, section 2.15 (11 years at 105 degC)

JMAX_METAL1 = 1.0e-3 / 1e-6   # A/m for w > 0.36 um
JMAX_METAL2 = 2.0e-3 / 1e-6   # A/m for w > 0.3 um, also Metal3 to Metal5
IMAX_CONT = 0.3e-3
IMAX_VIA1 = 0.4e-3
# Via2 has Via1's cut (V2.a = V1.a), and is held to Via1's figure
IMAX_VIA2 = IMAX_VIA1

# GDS layers (layer, datatype)

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
    "MIM": (36, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}

# Metal names as LEF writes them, with their drawing, pin and text layers
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# Layout rules that the generator draws to (SG13G2 Layout Rules)

RULE = {
    "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.d": 0.07, "Cnt.e": 0.14,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.e": 0.22,
    "V1.a": 0.19, "V1.b": 0.22, "V1.b1": 0.29, "V1.c1": 0.05,
    "M2.a": 0.20, "M2.b": 0.21, "M2.e": 0.24,
    "V2.a": 0.19, "V2.b": 0.22, "Vn.c1": 0.05,
    "TV1.a": 0.42, "TV1.b": 0.42, "TV1.c": 0.10, "TV1.d": 0.42,
    "TM1.a": 1.64, "TM1.b": 1.64,
    "MIM.b": 0.60, "MIM.c": 0.60, "MIM.d": 0.36, "MIM.e": 0.60,
    "NW.c1": 0.62, "NW.e1": 0.62, "NBL.a": 1.00,
    "LU.a": 20.0,
}
