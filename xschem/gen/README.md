# Typed schematics

`komtrim_v2i.sch` and `komtrim_otrim.sch` are regular (the 32-tap tree of transmission gates in v2i, the five sign-magnitude trim bits in otrim), so both are typed by `regular.py`. It places the devices in rows at rotation 0, joins every pin with a `devices/lab_pin.sym` label on the pin, writes the ports in the order of the `.subckt` port list and puts the written reason under each device. The first line of each file names the script.

A change to either cell is made in the script, never in the `.sch` file, and the script is then rerun from the repository root:

```
python3 xschem/gen/regular.py
```

An optional argument names another output folder. `python3 xschem/gen/regular.py --check` writes nothing and exits with a non-zero status if either committed file differs from what the script writes. `make schematic-sources` runs that check, and `make all` includes it.

The trim segment lengths of v2i are computed from the tt, 27 C body and head resistance of `res_high_po_1p41`, which are held as constants in the script.

The other leaves are drawn schematics (see `../README.md`).
