# Offset trim read after the gain trim

The trim procedure first wrote both codes from one reading at nominal trims. It scaled the offset
it had read by the ratio of the new gain trim to the old, which is right for an offset that comes
from currents (the gain trim scales them) and wrong for one that comes from the amplifier (the gain
trim leaves it). The error is the offset times the gain trim's change, so it stays small for the
offsets that the transistor samples show (at most 1.6 LSB before trim) and grows with both.

The 1,000-case sweep on the Verilog-A model (`make model-sweeps`), whose offset is the amplifier
kind (parameter vos), showed it: with offsets drawn within +-14 LSB and gain errors within
+-3.5 %, 25 cases ended outside +-0.5 LSB (worst -0.632 and +0.677 LSB), while every gain error
ended within +-0.126 %. The model parameters came from a model_fit run at tt on the schematic core
with the working tree at a0a98a0.

The procedure now writes the gain trim, reads the three codes again, and sets the offset trim from
that reading, with a step of half an LSB of the gain that the reading shows. Both kinds of offset
then trim the same way. The same sweep gives every case within limits (trimmed offset -0.251 to
+0.251 LSB, gain error -0.131 to +0.125 %), and tests/test_trim.py holds a part of each kind with
14 LSB of offset and gain errors of -3.4 and +3.5 %. A trim now takes three readings instead of
two, so the trim bench spends about a third more time.
