"""Model library of a corner, composed as signoff composes it.

The kit's plain tt, ss, ff, sf and fs sections of the combined library carry typical resistors
and capacitors, so a corner is written out here as its transistor parameters, the resistor and
capacitor parameters of its passives and the matching rescap file.
"""

import os
import pathlib

COMBINED = "sky130A/libs.tech/combined"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "high", "low")

# the locked corners pair ss with high and ff with low passives; sf and fs are taken with high
# ones, as the crossings run them
DEFAULT_PASSIVES = {"tt": "nom", "ss": "high", "ff": "low", "sf": "high", "fs": "high"}

SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
            "mismatch_factor=1")
MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


class CornerError(ValueError):
    pass


def kit_root(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / COMBINED
    if not folder.is_dir():
        raise CornerError(f"combined model library {folder} is missing")
    return folder


def passives_of(process, passives=None):
    if process not in PROCESSES:
        raise CornerError(f"unknown process {process!r}, expected one of {', '.join(PROCESSES)}")
    passives = DEFAULT_PASSIVES[process] if passives is None else passives
    if passives not in PASSIVES:
        raise CornerError(f"unknown passives {passives!r}, expected one of {', '.join(PASSIVES)}")
    return passives


def library_lines(process, passives=None, pdk_root=None, mismatch=False):
    """The lines that load the models of one corner; res and cap move together, as on sky130.

    With mismatch, every device instance draws its own deviation from the kit's mismatch model.
    """
    passives = passives_of(process, passives)
    folder = kit_root(pdk_root)
    rescap = "typical" if passives == "nom" else passives
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{passives}.spice",
             f"continuous/parameters_cap_{passives}.spice"]
    files += [f"continuous/models_{name}.spice" for name in MODELS]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise CornerError(f"model files missing under {folder}: {', '.join(missing)}")
    switches = [switch.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") if mismatch else switch for switch in SWITCHES]
    return [f".param {switch}" for switch in switches] + [f".include {folder / name}" for name in files]
