.. ============================================================================
.. design_notes.rst   design failures met and their fixes
.. ============================================================================

======================
ratiosteer design notes
======================

1. Purpose
==========

Each design failure met on the way is kept here with its cause and its fix.
Figures are from the schematic at the typical corner unless a note says
otherwise.

2. Notes
========

2.1 Source cascode in triode
----------------------------

The first bias generator fed the isolation gate line from an NMOS diode of
0.5/2 µm at 8 µA, which sat at 1.34 V. The switch nodes followed it up, and
the source cascode of bit 9 was left with 0.06 V across it, so the array
mirrored the master with a cascode in triode. The diode became 10/0.5 µm fed
by one unit, which puts the isolation gate near 0.62 V, and the switches were
widened to 0.6 µm to halve their drop.

2.2 Cascode gate moved the wrong way
------------------------------------

Lowering the cascode gate line to give the sources more room took the room
from the cascodes instead, since the switch nodes are tied to the isolation
gate and not to the supply. At 3.0 V the cascode kept 0.15 V. The gate line's
diode went from 0.6/10 µm to 1.2/10 µm, which leaves 0.74 V on the sources
and 0.40 V on the cascodes at 3.0 V and 27 °C.

2.3 DC point of the whole DAC
-----------------------------

The transient's DC point failed gmin and source stepping, and ngspice fell
back to its transient op. The ten master latches hold while the clock is low
at time zero and have no preferred state. A nodeset on each master latch
picks one, and the DC point then converges by gmin stepping alone.

2.4 Delay buffers at vctrl 1.2 V
--------------------------------

With vctrl at 1.2 V the four series units of bit 0 held its switching 3.8 ns
behind bit 9 at the major carry, and the delay-on glitch was 13.5 pV·s. vctrl
is now 3.0 V, the lowest supply, where the residual was 0.21 pV·s against
0.52 pV·s with the buffers bypassed.

2.5 Level windows caught the switching kick
-------------------------------------------

The function bench read 75 LSB of error in the low range on levels that were
right to 0.03 LSB. Each code's level window ended 1 ns before the next move's
50% point, but the switch gates kick the output against the move about
1.5 ns before that point. The window now ends 2 ns before it, and a test
with such kicks guards it.
