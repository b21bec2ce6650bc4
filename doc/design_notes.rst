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
behind bit 9 at the major carry, and the delay-on glitch was 13.5 pV·s. The
buffer was later rebuilt (2.7), and vctrl now sits at 2.1 V.

2.5 Level windows caught the switching kick
-------------------------------------------

The function bench read 75 LSB of error in the low range on levels that were
right to 0.03 LSB. Each code's level window ended 1 ns before the next move's
50% point, but the switch gates kick the output against the move about
1.5 ns before that point. The window now ends 2 ns before it, and a test
with such kicks guards it.

2.6 Gate feedthrough in the low range
-------------------------------------

With 0.6 µm switches the low range settled in 5.78 ns against the limit of
5 ns. Each full-scale step first kicked the output about 330 LSB the wrong
way, since the 3.3 V gate swing couples into the switch nodes and a 0.5 µA
unit takes nanoseconds to restore that charge. Wider isolation devices and a
stronger bleed did not help. The switches went back to 0.3 µm, and the low
range settled in 4.17 ns.

2.7 Delay buffer weights
------------------------

The first buffer unit had a 0.3/4 µm PMOS and the bypass gate was 2 µm wide,
so the units' own capacitance outweighed the buffer's input. Series units
then delayed as the square of their number and parallel units all delayed
alike, giving delays of about 20, 5 and 1 for 4R, 2R and R instead of 4, 2
and 1. The unit became an NMOS of 1/0.45 µm with a PMOS of 0.15/1 µm, the
bypass gate 0.6 µm, and the input inverter 2 and 4 µm wide, so that its gate
is the capacitance that R charges. The delays now fall by 2.2 to 2.5 times
from each bit to the next.

2.8 Driver width could not set the lead
---------------------------------------

Drivers of 0.3, 0.6 and 1.2 µm gave bits 0 to 2 the same lead of about 0.4
ns, because those drivers mostly charge their own capacitance. The driver
gained channel-length parameters, and longer channels on bits 1 to 5 set
their leads near 400, 170, 75, 34, 13 and 6 ps for bits 0 to 5, close to
D/2^k with D of 0.4 ns.

2.9 Spare drivers skewed bits 6 to 8
------------------------------------

Bits 6, 7 and 8 switched 19, 17 and 12 ps after bit 9, in step with the
number of idle spare drivers on their data lines. An unloaded spare swings
fast, and its input charge then differs from a loaded driver's. Every spare
now drives a switch pair whose other pins sit on vdda, and the skew of bits 6
to 8 against bit 9 fell below 1.2 ps.

2.10 Residual glitch with the buffers in
----------------------------------------

With vctrl at 2.3 V every bit switched within 31 ps of bit 9, yet the
delay-on glitch was 0.88 pV·s against 1.50 pV·s with the buffers bypassed, a
ratio of 0.59. The residual is a negative lobe that skew does not explain.
At 2.1 V the small bits switch 8 to 139 ps late, which offsets it, and the
ratio fell to 0.35. These figures come from design copies of the
glitch_delay deck at tt, not from a run of the committed files.

2.11 DC point at ss and -40 °C
------------------------------

With the nodesets in place the DC point still failed at ss_cold, and the
transient op that followed stopped with a timestep too small. Each block
alone converged. The whole DAC needed more than ngspice's default of 100
Newton iterations before gmin stepping gave up, and with 1000 it converges
by gmin stepping alone. The sign-off configuration sets that for every run.

2.12 Design runs with two parameters
------------------------------------

The first design-run script joined range and delay into one ``--at`` with a
comma, which signoff reads as a sweep of one parameter. The high-range runs
of ``make typical`` came out right by chance and the low-range glitch did
not. Each parameter now takes its own ``--at``, and each run its own folder.

2.13 Level shifter slow at ss and 3.6 V
---------------------------------------

The first level shifter had hv pull-downs of 2/0.45 µm against latch PMOS
of 0.3/0.8 µm. At ss with vddd 1.08 V and vdda 3.6 V its input-falling
delay was 1.85 ns at 105 °C and 1.66 ns at sf and 105 °C, against the plan's
1.5 ns, because 1.08 V on a thick-oxide NMOS barely beats a latch PMOS that
sees 3.6 V. The pull-downs went to 4/0.45 µm and the latch PMOS to 0.3/0.5
µm, which keeps the flip faster than the latch's hold. The worst delay of
the crossings is now 1.20 ns, at ss, 3.6 V and 105 °C.

2.14 Slave data gate on the held master node
--------------------------------------------

In the first NMOS-clocked slave the data device sat next to the output and
the clocked foot below it. The falling output then coupled into the data
gate, and the gate on the master node m, which only a weak keeper holds
while the clock is low, sagged more than the one on the inverter output mb.
A rising bit switched 21 ps after a falling one in a one-bit design deck at
tt. With the clocked device next to the output and the data device at the
foot, the two directions agree within 1 ps, and skew_bit6 to skew_bit8 read
0.8 ps in the glitch bench at tt.

2.15 Weak pull-up of the last driver stage
------------------------------------------

With a 0.5 µm weak pull-up for 64 units, bit 9's off-going gate took 528 ps
from the gate crossing to reach 1.35 V, where the switch holds less than
0.5 LSB. Since the latch already makes the turn-on gate lead, the weak part
need not be that weak. A 0.6 µm weak pull-up and a 2 µm strong pair bring it
to about 160 ps and keep the crossing near 0.1 V.

2.16 Output feedback in the driver broke the DC point
-----------------------------------------------------

The strong pull-up of the last stage was first switched by a low-threshold
inverter on the stage's own output. That loop is a latch while the stage's
input sits between the rails, so gmin stepping failed on the whole DAC and
source stepping took 2.5 to 7.7 minutes at tt, with nodesets or without. The
strong half is now switched by a slow replica of the first inverter, which
has no loop, and the DC point converges by gmin stepping alone again. The
strong pull-up now engages after a fixed delay rather than at a voltage.

2.17 Feedthrough dummies slowed low-range settling
--------------------------------------------------

Half-size dummies on each switch node, driven by the other gate, cut the
low-range kick of a full-scale step from about 330 LSB to 7 LSB at tt. Low-
range settling still grew to 4.94 ns, because the dummy pulls the off-going
switch node down and only the bleed restores it, which leaves a tail near
1 ns long. Without the dummies the low range settled in 3.48 ns at tt with
the new drive path. These figures come from the settling deck at tt on the
schematic, the second from a design copy of that run with the dummies
deleted. The dummies were removed.

2.18 Lead profile with one line per phase
-----------------------------------------

Each phase line of bits 6 to 9 carries eight drivers, which makes those bits
slow enough for a lead of about 0.45 ns on bit 0. Bits 3 to 5 carry 2, 4 and
8 parallel delay units on their latch outputs, and their buffers remove less
delay than R/2, R/4 and R/8 would, so their leads with the buffers bypassed
are 40, 16 and 6 ps instead of D/8, D/16 and D/32. The driver lengths were
set so that every bit switched within 16 ps of bit 9 at vctrl 2.3 V in the
glitch bench at tt with the feedthrough dummies of 2.16 in place. After the
dummies were removed the same bench gave skews of -16 to 29 ps.

2.19 DC point at ss_cold with the new drive path
------------------------------------------------

With the new latch and drivers the glitch bench at ss_cold stops before its
transient. Dynamic and true gmin stepping and source stepping all fail, and
the transient op that follows ends with a timestep too small. The same deck
converges by dynamic gmin stepping at tt, as does the slice bench. The cause
is not found yet, so no figure at ss_cold, ss_hot or ff_cold is given here
for the glitch bench.

The DC point at ss_cold converges since every stage of both phases, each
driver's inner nodes and the delay resistors' nodes have a nodeset in the
whole-DAC benches (2.36).

2.20 Slice layout: floating gates of narrow strips
--------------------------------------------------

The first drawing of the timing slice extracted 264 nets against the
schematic's 153. Each gate's poly reached its track from the row edge, but
a strip narrower than the widest one in its row ends its gate short of that
edge, so those gates floated. The poly now runs from the strip's axis to the
track.

2.21 Slice layout: nets without a track
---------------------------------------

The bypass lines en and enb each reach one gate in a bit, and the script
gave a track only to nets with two or more pins, so both stayed off their
buses. Every bus and port net now gets a track. The delay chain's inner
nodes were named like the flip-flop's, which shorted them. They now carry
their own names.

2.22 Slice layout: minimum metal area
-------------------------------------

The kit's deck found 12 Metal1 and 4 Metal2 pieces under the minimum area at
contacts and tracks that serve a single pin. Contact pads are now at least
0.32 µm tall and every track at least 0.8 µm long.

2.23 Extraction stalled on an infinite capacitance
--------------------------------------------------

Magic wrote the first drawing's netlist at a few capacitors a second and
never finished. Its extraction held two coupling capacitances of value inf,
each between poly nodes of zero area in the delay units of bit 5. With the
gates drawn whole (2.19) no such value appears, and extraction takes
seconds.

2.24 Nodeset names after extraction
-----------------------------------

The whole-DAC benches set the master latches of bits 0 to 5 by a nodeset on
xdac.xslice.xff0.m and the like. The extracted slice is one flat subcircuit
in which that node is named xff0_m, and ngspice stops at a nodeset on a node
that does not exist. signoff renames such nodes only where the deck places
the slice itself, as the slice bench does, and not inside the top level that
the whole-DAC decks include. The nodeset of the whole-DAC benches now names
the extracted nodes, since every bench simulates the extracted slice. Any
other probe of a node inside a slice leaf from a whole-DAC deck needs the
same form (xdac.xslice.xsw0_xp).

2.25 Extracted slice switches late and spread
---------------------------------------------

On the slice bench at tt with the buffers in, the schematic switched bits 0
to 5 within 34 ps of each other, and the extracted slice 1.2 to 2.2 ns later
than the schematic with a spread of 986 ps. Each driver node carried 10 to
30 fF of wiring, and the first inverters of bits 1 to 3 (0.15 µm wide, about
2.5 µm long) slowed most, with the buffers bypassed too. Giving the tracks
nearest each row to the nets that span least cut the switch gate nets of
bits 0 to 3 from about 20 fF to 8 to 19 fF, and the spread fell to 801 ps,
still far over the row's 60 ps. The remedy lies in the drivers, which must
be sized with the extracted loads.

2.26 Driver lengths set on the extracted slice
----------------------------------------------

The first inverter of each driver drives 6 to 9 fF of wiring, several times
the gates of the stage it feeds. With the lengths chosen on the schematic the
extracted slice spread bits 0 to 5 by 1197 ps at tt. Bit 0 now has minimum
channels, and the lengths of bits 1 to 5 were set by sweeping them in the
extracted netlist at tt and then redrawing. The drawing's wiring moves with
the lengths, so two further redraws were needed. In one of them bit 2's
first-inverter net lost 1.8 fF and bit 2 switched 250 ps earlier, which shows
how strongly the wiring still sets these delays. With the final lengths the
slice bench on the extracted slice gives a spread of 20.7 ps at tt. With the
buffers bypassed, bits 0 to 4 lead bit 5 by 724, 315, 172, 71 and 18 ps,
close to D/2^k with D of 0.72 ns.

The slice switches at 7.80 ns after the data edge at tt, against 6.67 ns on
the schematic. The extracted clock lines add about 0.23 ns to every flip-flop,
and the stages and buffers the rest.

At the other corners the spread is 211 ps at ss_hot, 156 ps at ss_cold and
105 ps at ff_cold. Bit 0 gets its delay from the buffer's NMOS at the fixed
vctrl, and bits 1 to 5 from long first inverters whose gates swing the whole
supply. The inverters slow more at the slow corners and speed up more at the
fast one, so bits 1 to 5 lag bit 0 at ss and lead it at ff_cold. Sizing the
drivers cannot remove that, since both kinds of delay are needed.

These figures come from ``signoff sim signoff/timing_slice.toml slice`` on
the extracted slice at each corner, with delay_on set to 0 for the bypassed
profile.

2.27 Switch-node probes after extraction
----------------------------------------

``make extract`` stopped because the glitch bench probed the switch nodes of
bits 0 and 5 as xdac.xslice.xsw0.xp and the like, which the flat extracted
slice names xsw0_xp. The probes now use the extracted names, as the nodesets
of 2.23 do. Both forms cannot be met without making the switch nodes ports of
the switch pair, so the whole-DAC benches run on the extracted slice only.

2.28 Extracted slice against bit 9
----------------------------------

With the driver lengths of 2.25, ``make extract`` gives a glitch of 28.0
pV·s at tt with the buffers in. Bits 0 to 5 switch within 21 ps of each
other but 990 to 1012 ps after bit 9. Their flip-flop outputs switch within
0.2 ns of bit 9's, so the delay lies in the stages, buffers and drivers of
the drawn slice. Bit 0 already has minimum channels and still trails bit 9
with its buffer bypassed (7.06 ns on the slice bench against 6.88 ns for bit
9 in the glitch bench), so no driver length of bits 0 to 5 restores the
lead. Bits 6 to 9 are not drawn and carry estimated wiring of 1 fF on their
stage outputs and 3.7 fF on their gate lines, where the drawn slice shows 15
to 25 fF and 5 to 34 fF. In a design copy of that glitch run with 80 fF on
those stage outputs and 50 fF on every gate line of bits 6 to 9, bit 9
switched only 0.29 ns later and bits 0 to 5 still trailed it by 702 to 723
ps. The wiring inside the drivers of bits 6 to 9 and the longer path through
the drawn stages remain, so bits 6 to 9 need drawn wiring, or the
slice's stages need to be faster, before the glitch can meet its row.

2.29 Long-channel drivers of bits 0 to 5
----------------------------------------

The first drive path breaks before it makes at the major carry, so the two
switches of every bit are off together and the switch source nodes rise
0.6 V. A drive path in which each switch has its own phase from the latch, an
NMOS-clocked SR slave that pulls its falling output down directly, two delay
stages and a driver whose last stage rises weakly at first was built and run
on the schematic. At tt it crossed the gates near 0.1 V and held the
source-node rise to 0.025 V. Its first drivers of bits 0 to 5 failed in
three ways.

* The net glitch grew to 2.23 pV·s at tt, all of it a positive lobe. A run
  with a probe in each switch pair traced the whole lobe to bits 0 to 5,
  whose long-channel drivers raise the off-going gate slowly, so their
  current moves 50 to 110 ps after their switch nodes meet. Shortening
  their first stages to 0.85 times their length brought the net area to
  0.04 pV·s at tt in a design copy, which has not run at the other
  corners.
* At -40 °C the DC point failed until every stage of both phases had a
  nodeset, and the glitch transient at ss_cold then took 21.8 minutes, past
  the bench's 20-minute limit.
* The drawn slice of that drive path was DRC-clean and matched LVS, but the
  drivers of bits 0 to 5, as narrow as 0.15 µm and up to 2.5 µm long, met
  5 to 35 fF of wiring on each node. Bits 0 to 5 then switched 0.72 to
  1.91 ns after bit 9, and the glitch at tt on the extracted slice was
  26.7 pV·s. First-inverter lengths set on the extracted slice brought the
  spread of bits 0 to 5 to 21 ps at tt, but 105 to 211 ps at the other
  corners, since bit 0 takes its delay from the buffer at the fixed vctrl
  and bits 1 to 5 from long inverters. Bits 0 to 5 still switched about
  1 ns after bit 9, whose undrawn wiring is estimated at 1 to 3.7 fF against
  the 5 to 34 fF drawn in the slice, and the extracted glitch at tt was
  28.0 pV·s. The lead profile must come from drivers whose own load
  outweighs their wiring, and bits 6 to 9 need drawn wiring as well.

Every bit now has bit 6's driver, and the lead comes from dummy inputs on
the stage lines (the notes that follow).

2.30 Slice layout for drivers of bit 6's size
---------------------------------------------

Figures in this note come from the extracted slice of each drawing
(``signoff extract signoff/timing_slice.toml``). The first drawing of the
new drivers kept both phases in shared strips and
put the dummy inputs of both stage lines in one strip. The ln and lp tracks
then ran side by side over the whole driver rows, with 8.4 fF between them
on bit 1, and these two lines switch in opposite directions. The stage lines
carried 30 to 35 fF on bits 1 to 5. Each phase now has its own half of the
driver rows, with the p phase drawn as the mirror image of the n phase, and
the stage lines fell to 23 to 25 fF.

The dummy inputs and the first inverters have gates of 1.2 and 1.35 µm,
whose poly ran as wide as the gate over the field to its track. Such a gate
is now contacted beside its diffusion and goes on in Metal1, which took
4.3 to 5.4 fF off each stage line of bits 1 to 5.

With the switch row at the left of each column, gp reached its switches over
a longer path than gn, and on bit 5 the two gate lines ran on adjacent
tracks along the 64 switch gates with 9.9 fF between them. The switch and
cascode rows now sit centred under the two drivers, and the vdda track of
the row's end dummies runs between gn and gp. The coupling between them fell
to 1.4 fF on bit 5. gn and gp now agree within 1.4 fF on bits 1 to 4, and
differ by 3.2 fF on bit 0 and by 5.7 fF on bit 5.

The dummies keep fixed places and fixed finger counts, and a new width only
changes their finger width. Within the rows' reserve of 3.2 µm fingers, a
changed width of bit 3's dummies moved only bit 3's diffusion, contacts,
poly and Metal1 and no track or riser. Bit 0 keeps an empty place for its
dummy inputs, so that its driver sits where the other bits have theirs.

The extracted wiring of each net of the drive chain is given in the table
below, in fF, from ``signoff extract signoff/timing_slice.toml`` and
``python3 -m measure.wiring build/extracted/timing_slice.spice``. Each
figure sums every capacitor on the net, to ground and to other nets.
Device capacitance is not included. xdn_a and xdp_a are the inner nodes
of the two drivers.

=======  =====  =====  =====  =====  =====  =====
Net      Bit 0  Bit 1  Bit 2  Bit 3  Bit 4  Bit 5
=======  =====  =====  =====  =====  =====  =====
q         20.7   18.4   17.1   19.7   21.9   31.7
qb        20.7   20.3   20.4   20.9   19.6   23.1
an        15.7   15.7   15.6   15.7   15.8   15.7
ap        23.0   19.2   18.8   18.4   21.6   29.9
mn        20.3   19.2   18.2   16.9   17.8   21.3
mp        19.8   17.8   14.5   15.4   16.6   24.6
ln        12.9   17.0   20.6   18.2   18.4   19.3
lp        12.2   18.8   19.5   20.0   20.2   20.7
xdn_a      5.8    5.5    5.5    5.5    5.5    5.7
xdp_a      5.6    5.6    5.6    5.6    5.6    5.7
gn        12.4   11.2   12.0   13.7   18.0   24.7
gp         9.2    9.8   11.1   13.6   19.2   30.4
=======  =====  =====  =====  =====  =====  =====

The slice bench on this extracted slice at tt (``signoff sim
signoff/timing_slice.toml slice --corner tt``) gives a spread of 707.6 ps
with the buffers in. The gates cross at 7.953, 7.479, 7.297, 7.247, 7.245
and 7.386 ns for bits 0 to 5. With the buffers bypassed (``--at
delay_on=0``) the spread is 270.1 ps, with crossings at 7.127, 7.195,
7.177, 7.218, 7.246 and 7.397 ns. Bits 0 to 4 then lead bit 5 by 270, 202,
220, 179 and 151 ps, far from the profile D/2^k that the buffers remove,
so the widths of the dummy inputs remain to be set on this extracted slice.
The other corners were not run. The slice bench now names the extracted
slice's inner nodes in its nodeset, and ngspice stops on the schematic,
where those nodes do not exist, so there is no schematic figure.

2.31 Slow settling of the switch nodes
--------------------------------------

The whole-DAC settling bench on the extracted slice in the low range took
6.4 ns at tt, with a tail of 1 to 2 LSB that decayed by about 1.5 ns per
e-fold, against about 4.4 ns on the schematic slice. When a switch turns
off, its node X settles to the off-state voltage through the bleed alone,
1/8 of a unit's current, so each fF on X or Y slows the low range. The
bleeds sat at the left of each column and the switch rows in its middle,
and each of xp and xn ran on a Metal2 track across the whole column and on
a Metal3 riser beside the riser of s.

The bleeds now stand under the switches, one device a strip with X on top
and vdda below, whose Metal1 runs straight to the rail. The strips of xp
fill the left half of the block and those of xn the right half, so that
their tracks stay short and do not run side by side. In the channels of
the switch and cascode rows, xp takes the track nearest the row and xn the
farthest, so that another net lies between them. The risers of xp and xn
are placed first and keep the Metal3 columns beside them free. Device
sizes are unchanged and the slice is 7.8 µm lower.

The table below gives the wiring of the switch nodes and the common source
of each bit before and after, in fF, on the extracted slice (``signoff
extract signoff/timing_slice.toml`` and ``python3 -m measure.wiring
build/extracted/timing_slice.spice``). Each figure sums every capacitor on
the net, device capacitance not included.

===========  =====  =====  =====  =====  =====  =====
Net          Bit 0  Bit 1  Bit 2  Bit 3  Bit 4  Bit 5
===========  =====  =====  =====  =====  =====  =====
xp before      9.3   12.5   16.8   22.7   34.8   58.7
xp after       2.1    4.4    6.8   10.9   19.2   35.9
xn before     16.3   15.5   17.4   21.5   29.8   46.2
xn after       3.1    4.1    6.3   10.7   19.3   36.8
s before       8.4   11.0   12.7   16.1   23.0   36.7
s after        4.8    6.1    7.2    8.7   20.0   33.5
===========  =====  =====  =====  =====  =====  =====

Bit 0 now carries 2.1 and 3.1 fF, and bits 2 to 5 1.1 to 1.7 fF a unit.
Bit 1 stays at 2.2 and 2.0 fF a unit, just above the aim of 2 fF. The
wiring of the drive-chain nets moved by 0.3 fF or less, except gn of bit 5,
which fell from 28.1 to 25.7 fF. DRC, LVS and the planted fault of a
missing gate contact were run on the new drawing (``signoff run
signoff/timing_slice.toml --only drc,lvs,pex,faults``) and pass.

The whole-DAC settling bench on the new extracted slice in the low range
at tt (``signoff sim signoff/ratiosteer.toml settling --corner tt --samples
0 --at range_hi=0``) now settles in 4.35 ns on the rising step and 3.47 ns
on the falling step, against the limit of 5 ns. signoff names the run
schematic, since the leaves of bits 6 to 9 have no layout, but its cells
hold the extracted slice. The other corners and the high range were not
run on the new drawing.

2.32 Bits 6 to 9 behind a resistor held in
------------------------------------------

Bits 6 to 9 were first given bit 5's delay resistor of eight units with the
bypass gate held off, so that their stages load their latch as bit 5's do.
On the extracted slice at tt with the buffers bypassed, bit 9 then switched
335 ps after bits 6 to 8. At the major carry bit 9 rises, and its resistor
passes a rising edge, which the NMOS on vctrl loses near the top and the
always-on PMOS of 0.15 µm carries slowly. The bypass gate was then held on,
and bit 9 still switched 52 ps after bits 6 to 8, because q carries the
resistor and qb only an inverter, so the rising and the falling latch
output see different loads. Bits 6 to 9 now have plain stages as before,
and bits 6 to 8 switch within 1 ps of bit 9.

2.33 Dummy inputs on the stage lines
------------------------------------

Each stage line of bits 6 to 9 carries eight drivers. Bits 0 to 5 carry one
driver and MOS dummies in the size of a driver's input, and the count of
dummies sets each bit's lead. On the extracted slice at tt one dummy input
more delays a bit by 34 to 36 ps, in bits 0 to 5 and on the lines of bits 6
to 9 alike, and three more on every bit moved bits 1 to 5 by 101 to 109 ps.
A dummy weighs less than a driver's input, whose two devices conduct in
turn and whose output swings against its gate, so the first count taken
from the schematic left bits 3 to 5 up to 490 ps late. Bits 6 to 9 carry
dummy inputs of their own as well, so that bit 0, with none, can lead.

The lines drive every dummy at each code change. With the dummy counts
first set for vctrl 3.0 V, about 320 dummy inputs in all, the power bench at
tt gave 20.5 mW against 18 mW, together with a bleed of a quarter unit
(2.35). The lines now carry about 100 dummy inputs, and the power bench gives
16.81 mW at tt on the extracted slice in the clean-clone CI run at 7d2f023.
After the weak paths, the flip-flops' reset and the lead profile of 2.54,
the power bench gives 17.20 mW at tt in the clean-clone CI run at e13789f.

2.34 Delay buffers on the extracted slice and the choice of vctrl
-----------------------------------------------------------------

The delay each buffer adds on the extracted slice at tt, taken as the shift
of the bit's half transfer between buffers in and bypassed, is given in
the table below. Each unit's resistor drives 15 to 25 fF of wiring on mn
and mp, so the delays are about 1.6 times the schematic's. The parallel
units of bits 3 to 5 beat the bypass gate by little, so their delays fall
short of the D/2^k profile.

=====  =====  =====  =====  =====  =====  =====
vctrl  Bit 0  Bit 1  Bit 2  Bit 3  Bit 4  Bit 5
=====  =====  =====  =====  =====  =====  =====
2.0 V  1013   436    194    85     22     4
2.6 V  657    305    93     4      0      0
3.0 V  467    220    45     0      0      0
=====  =====  =====  =====  =====  =====  =====

Figures are in ps. The 2.6 V and 3.0 V rows are taken against the bypassed
run of 2.0 V. The delay-on row holds the net area with the buffers in to
half the area with them bypassed, and the two differ by about 0.4 mV times
the unit-weighted sum of these delays. At 3.0 V that sum is 1.1 ns·unit,
0.44 pV·s, and the glitch at tt was 1.53 pV·s with the buffers in and
1.10 pV·s bypassed, a ratio of 1.39. At 2.0 V the sum is 3.8 ns·unit, and
vctrl is now 2.0 V.

The lead of bit 0 adds to the settling of the rising full-scale step, where
the buffers are bypassed and settling is counted from the first 0.5 LSB
move. Bits 0 and 1 are therefore led by less than their buffers' delay. With
the buffers in they switch about 750 and 120 ps after bit 9 at tt, which
adds 0.40 pV·s, and bits 2 to 5 switch about 60 ps early to meet it. A lead
of 1 ns on bit 0 would have needed stage lines twice as heavy.

2.35 Glitch left by the switch-node tails
-----------------------------------------

Before the switch nodes were redrawn (2.31), the net glitch on the extracted
slice exceeded the area that the half-transfer skews account for by 0.9 to
2.5 pV·s at tt, always positive. Bits 0 to 5 then carried 2 to 16 fF of
wiring a unit on X and Y, and their current tails, set by the bleed,
outlasted the half transfer. After the redraw the excess fell to 0.3 pV·s.
A stronger bleed of a quarter unit in every switch pair brought the
low-range settling at ss_hot from 7.3 to 4.8 ns before the redraw, but cost
1.7 mW, so the bleed stays at an eighth.

2.36 Solver of the whole-DAC transients
---------------------------------------

With the extracted slice and the new drive path a whole-DAC glitch run took
16.6 minutes at tt with the default solver when three runs shared the
machine. KLU gave the same glitch figure within 0.01% in 10.3 minutes, and
the configurations set it. With KLU the operating point at ss_cold failed
in dynamic gmin stepping, true gmin stepping and source stepping, where the
default solver converged. KLU has no absolute pivot tolerance, and the DAC
holds nodes that only leak at DC, such as the middle node of each driver's
strong pull-up while its output is low and the switch nodes of the spare
switch pairs behind their off switches. A shunt of 1 Tohm on every node,
3.3 pA at most, made every corner and bench of the sign-off configuration
converge in the clean-clone run of the release candidate, except the
second mismatch sample of the glitch row at tt, whose operating point still
failed. A shunt of 1 Gohm, the default solver, a cascode tie of the spare
pairs' switch nodes and nodesets on the pull-up stacks each cured some
runs and broke others, so none of them is kept. The operating point of the
whole DAC is open.

2.37 Low-range settling tail on the extracted slice
---------------------------------------------------

The low range settles in 4.57 ns at ss_hot and 4.63 ns at ss_cold on the
extracted slice, inside the 5 ns limit but short of the 0.5 ns margin that
the review of the first build asks for after extraction. At ss_hot the
falling full-scale step leaves its band at about 83.4 ns, falls to 3 LSB
with a time constant near 0.4 ns, and then decays with one near 1 ns, so
its last 1 LSB alone takes about 0.5 ns. The kick is 0.5 to 0.6 LSB, so
the tail, not the kick, sets the margin.

Three changes were tried on the settling bench at ss_hot, low range, on the
extracted netlist of the release candidate with the device widths edited
in place, not redrawn. The table lists the settling of both steps.

=========================  ==========  ============  ============
Change                     Rise (ns)   Fall (ns)     Kick (LSB)
=========================  ==========  ============  ============
None                       3.84        4.57          0.59
Weak pull-up 2 um          4.60        5.12          0.59
Bleed 1/6 unit (L 6 um)    4.88        4.29          0.83
Bleed 1/4 unit (L 4 um)    5.23        5.08          5.61
=========================  ==========  ============  ============

A 2 um weak pull-up brings bit 9's off-going gate to 1.35 V 330 ps after the
crossing instead of 467 ps, yet its tail stands higher (1.9 LSB against 1.1
LSB at 3.6 ns after the step leaves its band), which suggests that the
faster gate couples more charge into the switch nodes after the switch has
turned off. On the schematic slice the same change had helped (5.34 to 3.83
ns), which the extracted slice does not repeat. A stronger bleed speeds the
falling step but slows the rising one, and a quarter unit costs 1.7 mW
(2.35). None of the three is kept. The tail seems to come from the charge
that the off-going gate leaves on the switch nodes X and Y, which the
isolation cascode returns at the bleed's current. Charge cancellation on X
and Y from the opposite gate, or a gate swing that stops short of vdda, are
the changes left to try. The row settling_margin stays pending.

2.38 Operating point with a keeper on the pull-up stack
-------------------------------------------------------

The operating point of every whole-DAC deck was solved alone (op only)
with the netlists and options of the release candidate's clean-clone run
and of its crossings run, and with the sign-off's own init settings. A PMOS
keeper of 0.3/0.4 um from vdda to the middle node of each driver's strong
pull-up, gated by the driver's output, ties that node while the output is
low and adds about 1 fF to the gate line. The table below gives the decks
whose outcome the keeper changes, with KLU and the 1 Tohm shunt.

==========================================  ==============  ==============
Deck                                        Without keeper  With keeper
==========================================  ==============  ==============
glitch, tt, mismatch sample 2               fails           converges
glitch, ss_3v6_hot and sf_3v6_cold          fails           converges
function, ss_3v6_hot and sf_3v6_cold        fails           converges
function, fs_3v6_cold, low range            fails           converges
function, ss_cold and ff_cold, low range    converges       fails
==========================================  ==============  ==============

The other glitch, function, power and ramp decks of the clean-clone run
converge either way. The eight settling decks were stopped before their
operating point with the keeper was known. An earlier op-only trial without
the shunt, with an init file of its own, let the second mismatch sample
converge but not the ss_cold decks, as 2.36 found. The keeper thus cures the
seven crossings and the mismatch sample, but breaks two low-range decks that
converge today. It is drawn on its own branch (DRC 0 errors, LVS match) and
not carried into the product until the low-range decks converge with it too.

2.39 Glitch with vctrl 10% off its value
----------------------------------------

The glitch bench of the release candidate's clean-clone run was rerun at tt
with vctrl 10% below and above its 2.0 V. At 1.8 V the net area is +1.29
pV·s (lobes +1.66/-0.37), inside the 2 pV·s stretch. At 2.2 V the operating
point failed, so that case has no figure and stays open with the operating
point of 2.38.

2.40 Glitch-delay deck in one transient
---------------------------------------

The glitch-delay deck ran two transients of 140 ns one after the other, the
carry with the buffers in and then again with them bypassed, and at 14.4
minutes it set the wall time of CI. Its stimulus now holds both carries in
one run of 160 ns. The carry with dly_on high comes first, then the step
back to 511, and then the carry again after dly_on has fallen while 512 was
held, so that no carry decision sees dly_on move. Both carries take the
latency of the one full-scale step. At tt on the extracted slice the deck
took 7.8 minutes with one core and gave 0.0026 pV·s with the buffers in and
-2.061 pV·s bypassed (`signoff sim signoff/ratiosteer.toml glitch_delay
--corner tt`), against 0.003 and -2.056 pV·s from the two separate runs.

2.41 Power grid of the logic core
---------------------------------

With a core of 36 µm the stock flow stopped at the power grid (PDN-0185),
because the platform's TopMetal1 straps need 40 µm and a 13.6 µm offset.
The core was made 60 µm square, so the 11 flip-flops and six gates fill
about a sixth of it. The area is of no concern beside the analog macro, and
it is cheaper than a grid of the project's own.

2.42 Ring and edge pins in the logic flow
-----------------------------------------

With the platform's 17.5 µm margin between core and die, the detailed router
left Metal3 spacing errors between the VDD ring and pins on the die's edge
(din[7], clk, dly_on), where the ring's via stacks come close to the edge.
They cleared only at iteration 27 with the platform's tracks, and one error
stayed after 60 iterations with tracks on the cells' grid. A margin of 21
µm gives a clean route in 5 s.

2.43 Routing tracks of the logic flow
-------------------------------------

The platform's tracks miss the cells' pin grid, which slowed routing. The
tracks are set to 0.48 µm across and 0.42 µm upright on Metal1 to Metal5
with a global-route adjustment of 0.3. With the wider margin of 2.42 the
whole flow takes about 70 s on two cores instead of 3 minutes.

2.44 Timing of bits 6 to 9 for the model
----------------------------------------

A deck of bits 6 to 9 alone, its clock lines loaded by schematic dummy
flip-flops, put their half transfer 280 ps earlier than the whole DAC does
(7.466 against 7.745 ns), while the slice deck matched the whole DAC within
20 ps. The model's delay-off glitch then came out at +2.82 against -2.06
pV·s on the transistors, an error of 237%. Moving the data edge, or holding
or loading the outputs otherwise, moved it by less than 1 ps. The model now
takes every bit from one deck of the DAC without its control logic, with
the drawn slice and all ten flip-flops on the clock lines, which gives
7.744 ns. The skews then agree with the whole DAC within 30 ps, and the
agreement row reads 15.8% at tt. The cause is read from the decks and not
traced further.

2.45 First clock edge of the model decks
----------------------------------------

A word sent half a nanosecond after the first rising clock edge switched one
period late in the model's block decks. Every model deck now starts its
moves at the edge at 15 ns, as the slice bench does.

2.46 Edge width from one output
-------------------------------

One output's current falls with a common dip and a rebound, so its 10 to 90%
time read 960 ps falling against 285 ps rising. The model then showed false
lobes of 16 to 18 pV·s. The edge is now taken from the differential current,
528 ps both ways at tt, and the model's lobes follow the transistors'.

2.47 Half transfer and the centroid of the current
--------------------------------------------------

Bit 9's current moves about 34 ps before its switch nodes meet, so each
output took about 34 fC of opposite sign at each move when the delay was
taken at the half transfer. The opposite-sign part is now folded into the
move's delay, and only the part common to both outputs stays as
feedthrough charge.

2.48 Noise deck of the model
----------------------------

KLU breaks .noise, so the noise deck of the model bench takes KLU out of the
options that the sign-off header sets. The kit's poly resistor names its
noise vector with a trailing space, which no expression can reach, so the
deck prints every noise total and the bench reads the resistor's share from
the log. The bench fails when that share reads zero.

2.49 CI wall time with every row built
--------------------------------------

The wall time of `.ci/run` on a clean clone was taken against the 30 minutes
that the verification plan allows, after each change below. The table lists
the clean-clone runs on 8 cores.

=================================================  ==========  ==========
Change                                             Commit      Wall time
=================================================  ==========  ==========
Glitch-delay deck in one transient (2.40)          b7b353f     46 min
Model decks and configurations side by side        7d2f023     38 min
Repeat of the run above                            6f81e78     36 min
Stimulus windows shortened, each configuration     3222896     33 min
asking for 1.5 times the cores
Settling stimulus mended (2.57)                    4af6ac0     27 min
Model moves in one deck of four moves (2.55)       e13789f     24 min
Power window of whole periods (2.58)               585f861     23 min
Spare switch pairs left out (2.59)                 5cc3c07     18 min
Toggle check of the power bench (2.61)             9ba6e58     21 min
=================================================  ==========  ==========

In the first run the sign-off rows took 29 minutes, since their runs hold
about 200 core-minutes, and the three planted faults 15 more, because each
fault's run gets two cores and the model fault runs the model bench at four
corners. Running the model's decks side by side took the model bench from
7.4 to 3.2 minutes a corner and the faults to 7 minutes. With each
configuration asking for one and a half times the cores, the machine stays
full while the last runs of each configuration end. The run at 4af6ac0
used 184 processor-minutes in 27 minutes of wall time, so CI is bound by
its total work rather than by its longest run. The model bench then held
about 7 processor-minutes a corner and ran at eight corners with the
model fault, and taking its four moves in one deck of 47 ns, not two of
37 and 27 ns, brought that to about 4.5.

The glitch decks take steps of at most 20 ps. A maximum step of 50 ps gave
0.815 pV·s and one of 100 ps gave 0.673 pV·s at tt, against 0.833 pV·s
with 20 ps, so the glitch decks keep their step.

2.50 Weak paths on the nodes that only leakage held
---------------------------------------------------

The netlists of the project's own cells were read for nodes that, in the
start state at -40 °C, only leakage, the 1 Tohm shunt or a starved pass
device holds. The listing found three kinds and no others.

==========================================  ======  =========================================
Node                                        Count   Weak path
==========================================  ======  =========================================
Middle of each driver's strong pull-up      76      PMOS 0.15/1 um from the driver's vdda pin,
                                                    gate on vss
Switch nodes of the 17 spare pairs          34      isolation gates of the spare pairs on vss,
                                                    which tie both nodes to vdda
Slave stack nodes s1, r1 of each flip-flop  20      PMOS 0.15/1 um from the slave's own
                                                    output q or qb, gated as the complement
                                                    of the stack's foot
Keeper stack nodes fp, fn of each flip-flop 20      NMOS (fp) or PMOS (fn) 0.15/1 um, gated by
                                                    mb, the complement of the stack's device
==========================================  ======  =========================================

Each flip-flop holds two of its four stack nodes starved in any one state,
so all four get a path. Each path conducts only while the device that ties
its node to the other rail is off, so no path carries current at DC. The
slave's paths take their level from the slave's own output, not from vdda
(2.52). A 0.15/1 um
device passes 21 uS (PMOS) and 78 uS (NMOS) at ss, -40 °C and 3.0 V, against
the 1 nS asked for. The level shifters, clock buffers, bias generator,
current array and delay stages hold every node through a conducting device
with vctrl at its 2.0 V and 10% either side. With vctrl near 0 V the delay
units' inner nodes would pass a low level only through their always-on
PMOS, so vctrl is not to be left at ground.

2.51 Operating point by a reset of the re-timing flip-flops
-----------------------------------------------------------

The weak paths of 2.50 did not make the DC point independent of the line
order. Op-only decks made from the glitch deck at tt on the schematic slice,
with the latch nodesets, failed in the committed order and in four others
(dynamic gmin, true gmin and source stepping). Without the nodesets the
committed order converged in 13 s. Each flip-flop path alone converged, and
the slave's two paths together failed. The DC point thus still sat at the
edge of convergence.

The cause is the master latch, which holds while the clock is low at time
zero. Its two states are both solutions, a nodeset is not held through gmin
stepping, and the state each latch takes follows the stepping path, which
follows the node numbering. The table gives the trials that led to the fix,
each on op-only decks of the glitch deck with the sources in five orders at
tt and, for the last three, in the reordered deck at ss_cold, ff_cold and
mismatch seeds 2 and 3.

================================================  ===========  ==============
Trial                                             tt, 5 orders Other 4 cases
================================================  ===========  ==============
Weak paths, latch nodesets                        0 of 5       not run
NMOS reset on m and q, gate tied to vdda          5 of 5       4 of 4
NMOS reset from rst_n through a level shifter     5 of 5       0 of 4
Same through a ratioed shifter with no latch      not run      0 of 4
PMOS reset of mb and qb, active low (kept)        5 of 5       4 of 4
================================================  ===========  ==============

gmin stepping pulls every node toward ground. An active-high reset line
driven by transistors is low while gmin is large, so the latches settle on
their own first and the reset flips some of them later, a fold that Newton
does not cross. An active-low line is asserted from the start of stepping,
so each latch follows one branch. Each re-timing flip-flop therefore takes
rstn, the level-shifted rst_n, on two PMOS of 2/0.4 um that pull mb and qb
high. Each beats the 0.5 um NMOS that holds its node low and adds about 2 fF
to it. Every whole-DAC bench holds rst_n low at time zero, as it always
did, and sets no nodeset. The block benches that hold flip-flops without a
reset tie rstn to vdda.

2.52 Slave stack nodes charged to vdda
--------------------------------------

The first weak paths on the slave's stack nodes s1 and r1 were PMOS from
vdda. While its branch is idle each node then sat at vdda instead of near
the level of its output, and when clkb rose that charge flowed into the
output that was rising. On the schematic the rising outputs of bits 6 and 9
moved 34 ps early. The first redraw of the slice gave s1 and r1 about 5.5
fF of wire each, and the slice's own skew row rose to 0.93 pV·s at ss_hot
and 1.04 at ss_cold against 0.8 (0.50 and 0.68 before). The paths now run
from q to s1 and from qb to r1, gated by mb and m, so an idle node follows
its own output. With the slave's reset device at 1 um instead of 2 um,
every latch edge of bits 6 and 9 on the schematic lies within 5 ps of the
design before the reset, and the operating point converged in the nine
op-only cases of 2.51.

2.53 Slice redraw moved the riser columns
-----------------------------------------

The first redraw inserted the new flip-flop strips inside the rows, which
shifted every later strip and reassigned the riser columns. Bit 4's q and
qb risers ended side by side, their coupling rose from 3.8 to 10.2 fF, the
slice's skew area at tt rose from 0.008 to 1.80 pV·s and bit 0's gates
crossed at 1.42 V. The new strips now stand at the row ends, each row starts
left by their width, and the new nets take the outer tracks and late risers
with a free column on each side, so the old nets keep their places and
loads within 1 fF.


2.54 Lead profile after the reset
---------------------------------

With the reset and the weak paths drawn, the slice switched 50 to 85 ps
later against bits 6 to 9 than before (whole-DAC glitch at tt 0.92 pV·s),
and its own skew row gave 0.93 pV·s at ss_hot and ss_cold against 0.8. The
slice is 7 um wider, its clock lines carry about 20% more wire, and q and qb
carry the ties and the reset device. Trials at ss_hot on the extracted
slice with wire capacitance edited showed q and qb wiring and the clock
lines as the levers, and s1 and r1 as the weakest. The lead profile was set
again on the extracted slice with the dummy inputs of 2.33. Bit 5's stage
lines went from 12.4/6.2 to 11/5.5 um (0.7 dummy input less) and each stage
line of bits 6 to 9 from six to 7.7 dummy inputs. The table gives the
slice's own skew row before the reset, after the redraw and after the new
profile, in pV·s.

=======  ============  ===========  ===============
Corner   Before reset  Redraw       New profile
=======  ============  ===========  ===============
tt       0.008         0.254        0.057
ss_hot   0.503         0.934        0.492
ss_cold  0.678         0.932        0.590
ff_cold  0.537         0.342        0.564
=======  ============  ===========  ===============

The skews of bits 0 to 5 against bit 9 at tt in the whole-DAC glitch run
are 745, 121, -61, -64, -23 and -5 ps, within 7 ps of the 753, 122, -65,
-70, -26 and -2 ps before the reset. The net glitch at tt is 0.83 pV·s
instead of 0.003, with lobes of +0.85 and -1.68 pV·s instead of +0.98 and
-0.97, and 2.12 pV·s at ss_cold against the stretch row's 2 (1.30 before).
Taking the 12 pull-up holders out of that netlist gave 0.827 pV·s, and the
spare pairs' isolation gates back on vdda gave 0.833, so neither moves it.
The net area now rests on the latch outputs' edges, which the flip-flop's
ties and reset device load, rather than on the half-transfer times. The
reduced gate swing, which redraws the drivers and sets the profile again,
takes it up.

2.55 Model moves that copy the carry
------------------------------------

After the lead profile of 2.54 the agreement row read 40.4% at tt, the
model giving -4.13 pV·s against -2.94 on the transistors. The same figure
came with the model decks of before 2.49, so the split of the decks was not
the cause. Each model move switched all ten bits the same way, and bit 9's
rise then came 5.2 ps after the fall of bits 6 to 8, while at the carry,
where they move against each other on the same lines, the whole DAC puts
them 0.28 ps apart. Bits 6 to 8 carry 448 units, so that gap alone gave
-1.2 pV·s. Each model move now copies the carry, bits 0 to 8 one way and
bit 9 the other, from a start word of 511, and bit 9's rise is read at the
move where the others fall. In the same run the model gives -2.98 against
-2.94 pV·s, an error of 1.4% (`signoff sim` of the agreement bench at tt,
model and extracted slice).

2.56 Glitch with vctrl 10% off its value
----------------------------------------

The glitch bench at tt on the extracted slice was run with vctrl at 1.8 V
and 2.2 V in place of 2.0 V, each by `signoff sim` of the glitch bench with
no mismatch sample on a copy whose operating-point file held the other
value. Both found their operating point and reached the transient. The
table gives the signed net area at the major carry, its two lobes and the
half transfer of bits 0 to 2 against bit 9, which sits at 7.863 ns after
the edge in each run. The 2.0 V row is the CI run at tt.

=====  =============  ==================  =================
vctrl  Net (pV·s)     Lobes (pV·s)        Bits 0, 1, 2 (ps)
=====  =============  ==================  =================
1.8 V  +0.46          +1.39 / -0.93       +1076, +309, +41
2.0 V  -0.83          +0.85 / -1.68       +745, +121, -61
2.2 V  -1.71          +0.60 / -2.31       +520, -18, -129
=====  =============  ==================  =================

A higher vctrl shortens every buffer's delay, so the small bits fall
earlier against bit 9's rise and the net area goes negative by about 0.45
pV·s for each 0.1 V. Both runs meet the glitch row and stay inside the 2
pV·s stretch. The skew of bits 6 to 8 moved by less than 0.1 ps and the
source-node rise by less than 1 mV.

2.57 Settling bench's last window
---------------------------------

When the last window of every bench was cut to 18 ns to shorten CI, the
settling bench at ff_cold in the high range stopped at its bias-drift check
with 22 µV against 20 µV. The source gate line is still moving back from
the falling full-scale step 18 ns after it. The falling step now keeps the
24 ns window of a held code, which costs 6 ns of simulated time in each of
the eight settling runs, and the same run gives 16 µV (`signoff sim` of the
settling bench at ff_cold).

2.58 Power window of the power bench
------------------------------------

The power bench averaged both supplies from the first toggling edge at 45 ns
over four periods. A run of the power bench at tt with six more periods of
toggling, its supply currents written out (`signoff sim` of the power bench
on a copy, extracted slice), gave the average of each period in the table
below.

====================  ==========
Period                Power
====================  ==========
35 to 45 ns, code 0   9.58 mW
45 to 55 ns           14.06 mW
55 to 65 ns           18.29 mW
65 to 75 ns           18.25 mW
each later period     18.29 and 18.25 mW in turn
====================  ==========

The first toggling period holds only part of the switching, since the word
registered at 45 ns reaches the switches about 8 ns later, so the four
periods read 17.20 mW instead of the 18.27 mW of steady toggling. The bench
now averages the four whole periods from 55 to 95 ns and gives 18.24 mW at
tt against the specification's 18 mW, so the power row stands in the
pending list. The same bench gives 15.43 mW at ss_hot, 15.42 mW at ss_cold
and 21.53 mW at ff_cold (`signoff sim` of the power bench at the four
corners).

The bench's check on the source gate line stopped the run at ss_hot with
52 µV against 20 µV. Every period of this bench switches, and the line
carries a ripple from -0.42 to +0.19 mV in each period at ss_hot, while its
average over a period moves by about 13 µV in 250 ns. The check sampled two
instants at different phases of that ripple. It now compares the line's
averages over the first and last periods of the window, which gives 5, 2,
0 and 15 µV at tt, ss_hot, ss_cold and ff_cold.

2.59 Spare switch pairs left out
--------------------------------

Each stage line of bits 6 to 8 carried its spare drivers, and each spare
driver drove a switch pair of 64 units whose other pins sat on vdda, 17
spare pairs in each phase. Their 34 gates swing the whole 3.3 V at every
toggle. The spare pairs went in when an unloaded spare of the first driver
skewed bits 6 to 8 by 12 to 19 ps (2.9). With today's driver the spare's
output load hardly reaches its line, so the spare drivers stay on their
lines and drive no switch. The table gives the power bench and the glitch
bench on the extracted slice before and after. The figures before are
those of 2.58 and of the CI run at 585f861. The figures after come from
`signoff sim` of each bench at each corner on commit 4372556, and the CI
run at 5cc3c07 gave the same glitch at every corner and power at tt.

=======  ===============  ===============  ===================  ===================
Corner   Power before     Power after      Glitch before/after  Bits 6, 7, 8 after
=======  ===============  ===============  ===================  ===================
tt       18.24 mW         16.95 mW         0.83 / 0.86 pV·s     -0.27, -0.25, -0.23 ps
ss_hot   15.43 mW         14.41 mW         0.22 / 0.19 pV·s     +0.74, +0.74, +0.73 ps
ss_cold  15.42 mW         14.36 mW         2.12 / 2.16 pV·s     -0.17, -0.15, -0.11 ps
ff_cold  21.53 mW         19.95 mW         2.13 / 2.16 pV·s     -1.26, -1.23, -1.18 ps
=======  ===============  ===============  ===================  ===================

The power at tt is 16.95 mW against the 18 mW limit, inside the 17.1 mW
that keeps the review's 5% margin. The half transfer of bits 0 to 5 against
bit 9 at tt is 745, 121, -61, -64, -23 and -5 ps before and after, within
0.01 ps. Bits 6 to 8 moved 0.04 to 0.06 ps earlier against bit 9 at tt and
0.18 ps at most at the other corners, at ff_cold.
The 34 switch nodes behind the spare pairs' off switches, which only a tie
to vdda held at DC (2.50), are gone with them.

2.60 Mismatch draws follow the netlist order
--------------------------------------------

The glitch row's four mismatch samples at tt read -0.58, -4.49, -0.69 and
+2.46 pV·s with the spare pairs and 0.12, -0.50, 0.31 and -1.66 pV·s
without them. A copy that kept the spare pairs but listed them last in the
top level gave 0.15, -0.47, 0.34 and -1.63 pV·s, and the same 0.833 pV·s
with no sample (`signoff sim` of the glitch bench at tt on each netlist).
The kit draws each instance's mismatch in the order of the netlist, so the
spare pairs moved the draws of every instance after them, and the change of
the four figures is a change of draws, not of the circuit. The four seeds
thus sample the spread, which reached 4.49 pV·s against the 5 pV·s limit
in one draw, and a user's deck that orders the DAC's parts otherwise draws
other samples.

2.61 Toggle check of the power bench
------------------------------------

The power bench stopped only when its output swung less than 15 mV between
codes 341 and 682, so a DAC with some bits stuck would have passed the
check and read a lower power. The bench now asks for the 341 LSB of
differential swing that the reference current and loads give, 136.4 mV in
the high range, within 2%, which any bit of weight 8 or more that does not
toggle breaks. At tt it reads 136.57 mV. A copy of the power stimulus with
bit 3 held low stopped with 133.37 mV (`signoff sim` of the power bench at
tt on each, extracted slice). Bits 0 to 2 lie inside the 2%, which leaves
room for the array's gain error. The four CI corners read 0.10 to 0.15%
over the nominal swing (2.59).
