"""Operating-point guard of the DC and AC benches.

ngspice keeps a transient operating point, without an error, where Newton, gmin and source stepping
fail, and res_xhigh_po can settle at a false state of hundreds of volts. A bench that reads such a
point would print a figure of a circuit that isn't there, so every DC and AC bench passes its
operating points through check() first.
"""

NODE_MARGIN = 0.3
FILTER_TOLERANCE = 0.2e-3
EMITTER_WINDOW = (0.40, 0.95)
SUPPLY_WINDOW = (20e-6, 250e-6)


class GuardError(Exception):
    pass


def _rail_faults(plot, vdd):
    voltages = plot.voltages()
    if not voltages:
        raise GuardError(f"the plot '{plot.name}' holds no node voltage")
    faults = []
    for name, values in voltages.items():
        worst = max(abs(values.min() - vdd / 2), abs(values.max() - vdd / 2))
        if worst > vdd / 2 + NODE_MARGIN:
            faults.append(f"{name} at {values.max() if values.max() > vdd else values.min():.4g} V lies outside "
                          f"-{NODE_MARGIN} V to vdd + {NODE_MARGIN} V")
    return faults


def check_nodes(plot, vdd):
    """Raise GuardError where a node lies outside the rails, for a block without the core."""
    faults = _rail_faults(plot, vdd)
    if faults:
        raise GuardError(f"operating point '{plot.name}' rejected: " + "; ".join(faults))


def check(plot, vdd, top, supply="vsupply"):
    """Raise GuardError unless the point is a working Oshtap. top is the chip's prefix, e.g. 'xchip.xcore.'."""
    faults = _rail_faults(plot, vdd)

    vbg, vbgf = plot[f"v({top}vbg)"], plot[f"v({top}vbgf)"]
    error = abs(vbgf - vbg).max()
    if error > FILTER_TOLERANCE:
        faults.append(f"vbgf and vbg differ by {error * 1e3:.3f} mV (at most {FILTER_TOLERANCE * 1e3:g} mV)")

    low, high = EMITTER_WINDOW
    for node in ("a", "b"):
        emitter = plot[f"v({top}{node})"]
        if emitter.min() < low or emitter.max() > high:
            faults.append(f"the core's emitter node {node} at {emitter.min():.4g} V is outside {low} to {high} V, "
                          "so the core current is outside its window")

    current = -plot[f"i({supply})"]
    low, high = SUPPLY_WINDOW
    if current.min() < low or current.max() > high:
        faults.append(f"the supply current of {current.min() * 1e6:.4g} uA is outside {low * 1e6:g} to {high * 1e6:g} uA")

    if faults:
        raise GuardError(f"operating point '{plot.name}' rejected: " + "; ".join(faults))
