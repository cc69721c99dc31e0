# Netlist heads for the fext bench tests

These files are written by hand for the fext bench's tests. They hold only the
subcircuit heads that the bench reads, with empty bodies.

| File | Holds |
|---|---|
| straps_vgl.spice | the strap wrapper of a driver with a VGL port, its ports on a continuation line |
| netlist_extracted.spice | a bench netlist whose tx_driver is the extracted view, with tx_gate_bias |
| netlist_schematic.spice | a bench netlist whose tx_driver is the schematic |
