import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    # The machine's default PDK is sky130A, so every run sets its own.
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under {pdk_root}")
    os.environ["PDK"] = kit
    return root


def kit_file(relative, kit=KIT):
    path = kit_root(kit) / relative
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def io_netlist(kit=KIT):
    return kit_file("libs.ref/sg13g2_io/spice/sg13g2_io.spi", kit)


def io_liberty(corner="typ_1p2V_3p3V_25C", kit=KIT):
    return kit_file(f"libs.ref/sg13g2_io/lib/sg13g2_io_{corner}.lib", kit)


def io_lef(kit=KIT):
    return kit_file("libs.ref/sg13g2_io/lef/sg13g2_io.lef", kit)


def models_dir(kit=KIT):
    return kit_root(kit) / "libs.tech/ngspice/models"


def spiceinit(kit=KIT):
    return kit_file("libs.tech/ngspice/.spiceinit", kit)
