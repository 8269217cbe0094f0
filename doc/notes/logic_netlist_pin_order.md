# Logic netlist pin order

Yosys' `write_spice` takes the pin order of each cell from the Liberty view, and the pins of the
sky130_fd_sc_hd cells appear there in another order than on the kit's `.subckt` lines (for example
`A X` against `A VGND VNB VPB VPWR X` for buf_1). A netlist written that way connects supplies and
signals to the wrong pins without any error from ngspice. The logic is therefore written as JSON
by Yosys and turned into SPICE by `tools/logic_spice.py`, which matches every pin by name against
the kit's own `.subckt` line and stops on any cell or pin it cannot place. A transient of the
netlist with code 0xBD registered showed T0 to T10 high, T11 low, B0 high and B1 low, as decoded.
