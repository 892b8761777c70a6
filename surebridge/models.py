"""The kit's combined model set, as signoff writes it into its decks"""

import os
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {None: ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}


class ModelError(ValueError):
    """A corner that the kit's model set does not hold, or a kit that is missing."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


# the three corners of CI, as every specification of the project gives them
TT = Corner("tt", "tt", 1.8, 27)
SS_COLD = Corner("ss_cold", "ss", 1.62, -40, "high", "high")
FF_HOT = Corner("ff_hot", "ff", 1.98, 125, "low", "low")
CI_CORNERS = (TT, SS_COLD, FF_HOT)


def combined(pdk_root=None):
    """The folder of the kit's combined models."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "continuous" / "models_fet.spice").is_file():
        raise ModelError(f"no combined models under {folder}")
    return folder


def header(corner, seed=1, mismatch=False, pdk_root=None):
    """Deck lines that load the models of a corner, set its temperature and vdd.

    The continuous models load in well under a second, where the kit's
    sky130.lib.spice takes about 15 s of CPU before any analysis.
    """
    if corner.process not in PROCESSES:
        raise ModelError(f"process {corner.process!r} is not one of {', '.join(PROCESSES)}")
    if corner.res not in PASSIVES or corner.cap not in PASSIVES:
        raise ModelError(f"passives res={corner.res!r} cap={corner.cap!r}: each must be low, high or typical")
    res_params, res_name = PASSIVES[corner.res]
    cap_params, cap_name = PASSIVES[corner.cap]
    folder = combined(pdk_root)
    continuous = folder / "continuous"
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous / f'parameters_fet_{corner.process}.spice'}",
             f".include {continuous / f'parameters_res_{res_params}.spice'}",
             f".include {continuous / f'parameters_cap_{cap_params}.spice'}"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous / f'models_{part}.spice'}")
    rescap = f"res_{res_name}__cap_{cap_name}"
    lines += [f".include {folder / 'corners' / f'{corner.process}.spice'}",
              f".include {folder / 'corners' / corner.process / 'specialized_cells.spice'}",
              f".include {folder / 'rescap' / f'{rescap}.spice'}",
              f".include {folder / 'rescap' / f'{rescap}__lin.spice'}",
              f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    for line in lines:
        if line.startswith(".include ") and not Path(line.split(" ", 1)[1]).is_file():
            raise ModelError(f"the model set has no {line.split(' ', 1)[1]}")
    return lines
