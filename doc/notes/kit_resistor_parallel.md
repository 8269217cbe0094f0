# Parallel kit resistors

The gain-trim segments of the v2i string were first drawn as one res_high_po_1p41 instance with mult=4, which the kit symbol also writes as m=4. The kit resistor is a subcircuit that calls a second subcircuit, and ngspice ignores m on it without a warning. Every segment was therefore four times its value. An operating point of the v2i loop at tt showed it plainly, with I_REF at 7.2 uA instead of 8.0 uA and the string top at 0.69 V instead of 0.625 V.

Parallel resistor pieces are now separate instances, three per trim segment, each with mult=1. After the change the same operating point gave 7.998 uA. The m of the kit MOS devices works as intended (a pfet_01v8_lvt with mult=2 carries exactly twice the current of one with mult=1), so it is still used on MOS devices.
