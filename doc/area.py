# ============================================================================
# area.py   estimates the channel's area from its schematics
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

CORE_BLOCKS = ("detector", "chopper_tg", "pairs", "chopper_fold")
OTHER_BLOCKS = ("match", "bias", "nonoverlap", "fdda", "divider", "video_filter", "trim_dac",
                "cal_sensor")
PARAMETER = re.compile(r"(\w+)=([\d.]+)")


# ----------------------------------------------------------------------------
# Device footprints, um^2
# ----------------------------------------------------------------------------
# Drawn outlines with their contacts and the kit's spacing to a neighbour,
# without routing. MIM arrays are dense, so they take a fixed 20 % for their
# spacing. Transistors and resistors take the routing of the drawn core: its
# area, less its MIM arrays, over their footprints.

MIM_SPACING = 1.2


def footprint(model, size):
    w = size.get("w", 0.35 if model.endswith("_0p35") else 0.0)
    l = size["l"]
    if "fet" in model:
        nf = size.get("nf", 1)
        return (w / nf + 0.6) * (nf * (l + 0.5) + 0.5)
    if "cap_mim" in model:
        return (w + 1.0) * (l + 1.0)
    if "res_" in model:
        return (w + 1.5) * (l + 2.5)
    raise ValueError(f"expected a MOSFET, MIM capacitor or poly resistor, found {model}")


def block_footprints(path):
    """Footprints of a block's MIM capacitors and of its other devices."""
    mim, other = 0.0, 0.0
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise ValueError(f"{path}:{number}: expected one kit device, found '{line.strip()}'")
        size = {key: float(value) for key, value in PARAMETER.findall(line)}
        if "l" not in size:
            raise ValueError(f"{path}:{number}: expected a length l=, found '{line.strip()}'")
        if "cap_mim" in models[0]:
            mim += footprint(models[0], size)
        else:
            other += footprint(models[0], size)
    return mim, other


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/area.py")
    parser.add_argument("--core-um2", type=float, required=True,
                        help="drawn area of the core, from its LVS run")
    arguments = parser.parse_args(argv)
    try:
        core = [block_footprints(f"spice/{name}.spice") for name in CORE_BLOCKS]
        core_mim = sum(mim for mim, _ in core)
        core_other = sum(other for _, other in core)
        routing = (arguments.core_um2 - MIM_SPACING * core_mim) / core_other
        print(f"core: drawn {arguments.core_um2:,.0f} um^2, MIM {core_mim:,.0f} um^2, "
              f"other devices {core_other:,.0f} um^2, routing factor {routing:.2f}")
        total = arguments.core_um2
        for name in OTHER_BLOCKS:
            mim, other = block_footprints(f"spice/{name}.spice")
            estimate = MIM_SPACING * mim + routing * other
            total += estimate
            print(f"{name:13s} {estimate:10,.0f} um^2")
        print(f"channel without the coil and pads: {total:,.0f} um^2")
    except (ValueError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
