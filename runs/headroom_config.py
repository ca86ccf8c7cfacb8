import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from private_config import header, locked_corners  # noqa: E402

# Device margins need the core's own device names, so this configuration is run on the schematic
# (make headroom), and the drawn core is judged by the rail and vout rows instead.
if __name__ == "__main__":
    lines = header("runs/headroom_config.py", "headroom", "these rows read saturation margins on the schematic core")
    lines += locked_corners(["tt", "ss_cold", "ff_hot"])
    lines += ["[[bench]]", 'name = "headroom"', 'command = "python3 benches/headroom.py"', 'cell = ["core"]', "",
              "# 50 mV inside saturation at the rail bench's trough, full load",
              "[[spec]]", 'name = "margin_full_trough"', 'figure = "headroom.margin_full_trough_mv"', "min = 50",
              'unit = "mV"', 'corners = ["ss_cold"]',
              'about = "Least saturation margin of any OTA device, full load, 50 mV below the lowest supply"', "",
              "[[spec]]", 'name = "cascode_zero"', 'figure = "headroom.cascode_zero_margin_mv"', "min = 0",
              'unit = "mV"', 'corners = ["ff_hot"]',
              'about = "Saturation margin of the main output cascode at zero load"', ""]
    print("\n".join(lines))
