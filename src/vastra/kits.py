"""The one table of the kits that Vastra supports."""
from dataclasses import dataclass


class KitError(Exception):
    """An unknown kit or a request that the kit cannot serve."""


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_name: str
    file_name: str
    model_library: str
    nmos: str
    pmos: str
    resistor: str
    vdd: float
    grid_um: float
    min_length_um: float


KITS = {
    "sky130A": Kit(
        name="sky130A",
        signoff_name="sky130",
        file_name="sky130",
        model_library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        nmos="sky130_fd_pr__nfet_01v8",
        pmos="sky130_fd_pr__pfet_01v8",
        resistor="sky130_fd_pr__res_high_po",
        vdd=1.8,
        grid_um=0.005,
        min_length_um=0.15,
    ),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        signoff_name="ihp-sg13g2",
        file_name="sg13g2",
        model_library="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        nmos="sg13_lv_nmos",
        pmos="sg13_lv_pmos",
        resistor="rppd",
        vdd=1.2,
        grid_um=0.005,
        min_length_um=0.13,
    ),
}


def get_kit(name):
    """Return the kit of a command-line name, or stop with the names that exist."""
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}': the kits are {known}") from None
