# Leaf schematics

Every leaf cell of the macro is an xschem schematic in this folder, drawn with the kit's symbols (`sky130_fd_pr/...`) and the `devices/` library. `make schematics` netlists each one with the kit's xschemrc into `build/xschem/komtrim_NAME.spice`, and the levels above include those netlists.

| schematic | source |
|---|---|
| `komtrim_opamp.sch` | its own source, edited in xschem |
| `komtrim_vcmref.sch` | its own source, edited in xschem |
| `komtrim_bias.sch` | its own source, edited in xschem |
| `komtrim_csc.sch` | its own source, edited in xschem |
| `komtrim_swdrv.sch` | its own source, edited in xschem |
| `komtrim_tia.sch` | its own source, edited in xschem, and compared with the layout by LVS |
| `komtrim_v2i.sch` | typed by `gen/regular.py` |
| `komtrim_otrim.sch` | typed by `gen/regular.py` |

The six sources were laid out once from the device lists of the scripts that typed them before,
with every coordinate chosen for its sheet, and no script keeps them now.

## Drawing conventions

VDD runs along the top of a sheet and VSS along the bottom. Signals flow from left to right, and mirrors and differential halves are placed side by side as mirror images. Ports sit at the sheet edges. Nets that stay local are wires. A label (`devices/lab_pin.sym`) joins only a net that leaves the sheet or runs across it, such as a supply, a bias line, a clock or a feedback net. A body tied to its own source is drawn as a short loop, and any other body carries a supply label on a short stub, as in the kit's examples.

Every internal net keeps the name it has in the netlist, given by a `devices/lab_wire.sym` name on its wire. xschem takes net names only from labels, so an unnamed wire would be netlisted as `net1`, `net2` and so on, and every bench, probe and LVS run that names an inner node would break. The written reason for the size of each device stands as text beside it. The port symbols come first in each file, in the order of the `.subckt` port list, and the devices follow in netlist order.

A change to a drawn leaf must leave its `.subckt` line and every device line as they were, unless the change is meant to alter the circuit. After an edit, run `make schematics` and compare `build/xschem/komtrim_NAME.spice` with the netlist built from the previous commit.
