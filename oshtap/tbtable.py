"""The tb bench's figures as a short table, then every device's headroom, for `make tb`."""

import sys
from pathlib import Path

from .spread import SpreadError, figures

DEVICE_PREFIX = "margin_"
DEVICE_SUFFIX = "_mv"


def devices(found):
    """[(device, margin in mV)] of every margin the post printed, least first."""
    margins = [
        (name[len(DEVICE_PREFIX):-len(DEVICE_SUFFIX)], value)
        for name, value in found.items()
        if name.startswith(DEVICE_PREFIX) and name.endswith(DEVICE_SUFFIX) and name != "margin_least_mv"
    ]
    if not margins:
        raise SpreadError("the run printed no device margins")
    return sorted(margins, key=lambda item: item[1])


def summary(run, found):
    for name in ("vbg", "vref", "idd_ua", "margin_least_mv"):
        if name not in found:
            raise SpreadError(f"run {run} printed no {name}")
    margins = devices(found)
    device, least = margins[0]
    lines = [
        f"tb {run}",
        "",
        "| Quantity | Value |",
        "|---|---|",
        f"| VBG | {found['vbg']:.5f} V |",
        f"| VREF | {found['vref']:.5f} V |",
        f"| supply current (held phases) | {found['idd_ua']:.1f} uA |",
        f"| least margin | {least:.1f} mV ({device}) |",
        "",
        "| Device | vds - vdsat (mV) |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value:.1f} |" for name, value in margins]
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m oshtap.tbtable TB_FOLDER", file=sys.stderr)
        return 2
    logs = sorted(Path(argv[1]).glob("*/post.log"))
    if not logs:
        print(f"tbtable: {argv[1]} holds no run with a post.log", file=sys.stderr)
        return 1
    try:
        for log in logs:
            print("\n".join(summary(log.parent.name, figures(log))))
            print()
    except SpreadError as error:
        print(f"tbtable: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
