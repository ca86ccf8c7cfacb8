import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INCLUDES = ('include = ["circuits/bias.sp", "circuits/decoder.sp", '
            '"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]')


def value(item):
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    return f"{item:.2f}" if isinstance(item, float) else str(item)


def header(script, name, purpose):
    """Opening lines of a private models configuration on the drawn core."""
    return [f"# Written by {script}; edit that script, not this file.",
            f'name = "{name}"', 'kind = "models"', 'kit = "sky130"', "",
            "[models]", f'no_liberty = "the regulator has no timing arcs; {purpose}"', "",
            "[library]", 'cells = ["core"]', 'layout = "build/gds/core.gds"', 'schematic = "circuits/{cell}.sp"', "",
            "[spice]", 'options = "reltol=1e-4"', INCLUDES, ""]


def locked_corners(names):
    """The named corners as the locked limits give them, so that they cannot drift from sign-off."""
    limits = tomllib.loads((ROOT / "signoff" / "lyntrim.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    out = []
    for name in names:
        out += ["[[corner]]", *(f"{key} = {value(item)}" for key, item in corners[name].items()), ""]
    return out
