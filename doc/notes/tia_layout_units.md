# Magic units and the device generators

The layout script first set `units microns` at its start, so that coordinates could be written in microns. The PDK's device generators read and set the box in the current units while they draw, and with microns they drew every device about 200 times too small (a transistor 0.008 um wide), which showed in the log as device bounding boxes of a few nanometres.

The script now leaves Magic in internal units, writes every coordinate with the `um` suffix, and switches to microns only while it reads the bounding box of a placed cell. The same run also showed that a Tcl procedure named `snap` in the script replaced Magic's own `snap` command, which the generators call, and failed with "wrong # args". The rounding procedure is now called `grid`.
