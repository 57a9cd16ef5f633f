# Layout of the drawn core

The bandgap core (oshtap_bgr), its chopped clamp (oshtap_clamp), the ripple filter
(oshtap_filter), the gain stage (oshtap_gain), the ladder (oshtap_ladder) and the output buffer
(oshtap_buffer) are drawn by one Magic Tcl script each, layout/CELL.tcl, which `make layout` runs
in batch to write build/layout/CELL.gds. The schematic stays the source of the circuit, and LVS
compares the two.

## How a script is written

A script places the kit's own device generators (`magic::gencell sky130::...`) at coordinates
that it gives, in the order that the matching asks for. Device sizes are written in the script,
and LVS holds them to the schematic. The script does not read the netlist.

Every wire is drawn by a statement of the script that names its layer and its path, net by net,
in the order of the signal flow. No track is assigned by a program and nothing is routed
automatically. Small procedures for a shape that repeats (a via stack, a strap across a row of
units, a guard ring) are fine, as long as the caller gives the coordinates.

Every port is labelled on metal in the top cell. Wire-load estimates leave the schematic of a
drawn block, since the extracted netlist carries the real capacitance.
