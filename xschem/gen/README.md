# Schematic generators

Every leaf schematic in `xschem/` is typed out by a script in this folder. Each script holds the device list of one block, with the size, nets and written reason of every device, and writes `xschem/komtrim_NAME.sch`. The shared placement code is `schematic.py`. It puts kit symbols at rotation 0, connects every pin with a `devices/lab_pin.sym` label on the exact pin coordinate, writes the port symbols in the order of the `.subckt` port list and places the reason text under each device.

A change to a leaf cell is made in its script, never in the `.sch` file, and the script is then rerun from the repository root:

```
python3 xschem/gen/komtrim_tia.py
```

An optional argument names another output folder. The default is the `xschem/` folder beside `gen/`.

| script | writes |
|---|---|
| `komtrim_opamp.py` | `xschem/komtrim_opamp.sch` |
| `komtrim_v2i.py` | `xschem/komtrim_v2i.sch` |
| `komtrim_vcmref.py` | `xschem/komtrim_vcmref.sch` |
| `komtrim_bias.py` | `xschem/komtrim_bias.sch` |
| `komtrim_csc.py` | `xschem/komtrim_csc.sch` |
| `komtrim_swdrv.py` | `xschem/komtrim_swdrv.sch` |
| `komtrim_otrim.py` | `xschem/komtrim_otrim.sch` |
| `komtrim_tia.py` | `xschem/komtrim_tia.sch` |

`python3 xschem/gen/check.py` writes all eight into a temporary folder and exits with a non-zero status if any differs byte for byte from the committed file.

The trim segment lengths in `komtrim_v2i.py` are computed from the tt, 27 C body and head resistance of `res_high_po_1p41`, which are held as constants in that script.
