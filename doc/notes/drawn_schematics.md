# Drawn leaf schematics

The leaves opamp, vcmref, bias, csc, swdrv and tia were first typed by scripts that put every device at rotation 0 and joined every pin with a label. They are now drawn sheets and are their own sources (see `xschem/README.md`). Each was redrawn with its netlist held fixed, and `make schematics` gave the same eight `build/xschem/*.spice` files byte for byte as before the change (`diff` of every file, and every device and `.subckt` line in the same order).

Two traps of xschem were met on the way.

A net on a plain wire is not named by the wire. The `lab=` attribute that xschem writes on a wire is recomputed on every load, so a wire that carried `lab=FOO` without a label symbol was netlisted as `net1`. Every internal net of the drawn sheets therefore carries a `devices/lab_wire.sym` name, which keeps node names such as `TAIL`, `X1` or `S47` in the netlist and in every bench that probes them.

A wire that passes over a pin is joined to it. The body pin of the kit's MOS symbols sits on the drain and source line, level with the gate, so a gate line drawn straight through a row of devices picks up every body on its way. Gate lines of a row are drawn as labels (the bias lines `IB_TIA`, `VCN`, `VBN`), or reach each gate from the free side. A wire that ends on another wire, or a pin that lies on a wire, is joined as well, while two wires that only cross are not.

The planted fault `tests/faults/vcmref_tap_from_wrong_end.patch` now edits the drawn vcmref sheet. It moves the `FB` name from the bottom turn of the string to the top turn. In a copy of the tree with the patch applied, `make schematics` and `signoff sim signoff/komtrim.toml highop --corner tt` printed highop_voc_v = 1.6608 V, outside 0.875 to 0.925 V, and the same bench gave 0.89843 V on the tree without the patch.
