.. ============================================================================
.. crossings.rst   corner crossings of the DAC, results
.. ============================================================================

=====================
ratiosteer crossings
=====================

1. Crossings
============

The CI corners move process, supplies and temperature together. The
specification's ranges also allow corners that CI does not reach, where one
supply is high and the other low, where N and P devices are skewed, or where
the passives go the other way from the transistors. ``make crossings`` runs
the glitch bench, the function bench in both ranges and the shortest bench
of every other block at each such crossing. Its configuration is
``crossings/crossings.toml``, outside ``signoff/``, so CI does not run it.
The limits are those of the specification's rows and of the project's own
rows, unchanged.

The crossings are given in the table below. Passives are the kit's corners
of the MIM capacitors, the poly resistor and the bipolar devices. A blank
entry means typical.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 12

   * - Crossing
     - Process
     - vdda (V)
     - vddd (V)
     - Temperature (°C)
     - Passives
   * - ss_3v6_cold
     - ss
     - 3.6
     - 1.08
     - -40
     - wcs
   * - ss_3v6_hot
     - ss
     - 3.6
     - 1.08
     - 105
     - wcs
   * - sf_3v6_cold
     - sf
     - 3.6
     - 1.08
     - -40
     -
   * - sf_3v6_hot
     - sf
     - 3.6
     - 1.08
     - 105
     -
   * - fs_3v6_cold
     - fs
     - 3.6
     - 1.08
     - -40
     -
   * - fs_3v6_hot
     - fs
     - 3.6
     - 1.08
     - 105
     -
   * - ff_3v0_hot
     - ff
     - 3.0
     - 1.08
     - 105
     - bcs
   * - ff_slow_passives
     - ff
     - 3.6
     - 1.32
     - -40
     - wcs
   * - ss_fast_passives
     - ss
     - 3.0
     - 1.08
     - -40
     - bcs

2. Running
==========

The whole set runs with one command. ``BENCHES`` picks some benches and
``CORES`` limits the simultaneous ngspice runs. Each run leaves its table,
figures, log and wall time in ``build/results/crossings/<run>``, failures
included, where ``<run>`` is ``all`` or the benches joined by ``+``.

::

    make crossings CORES=2
    make crossings BENCHES="level_shifter clock_path" CORES=2

Every figure below comes from the schematic, with the leaf cells as
transistors and the control logic as kit standard cells. None comes from an
extracted layout. Each section names the command that made its figures.
The configuration now simulates the extracted slice, and the level
shifters, the clock path, the bias, the array and the switches' DC
behaviour are the same circuits as when their sections ran, apart from the
switch pairs that the spare drivers of bits 6 to 8 once drove, which only
the whole-DAC benches reached. The whole-DAC sections, function and glitch, ran first with the drive
path of the first build and again with the drive path that makes before it
breaks on the extracted slice (sections 5.2 and 6.1).

The whole set ran in one command, ``make crossings CORES=8`` on commit
4372556, with the weak paths, the reset of the re-timing flip-flops and the
spare drivers of bits 6 to 8 driving no switch pair.
Every one of its 104 ngspice runs reached its figure, and signoff judged
every row met at every crossing. Its worst figure of each row is given in
the table below. Sections 5.2, 6.1 and 7 give that run in full, and the
figures of sections 3 and 4 from the earlier runs lie within 0.02 ns and
0.03 LSB of it.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 22

   * - Row
     - Limit
     - Worst
     - Crossing
   * - Glitch at the major carry
     - 5 pV·s
     - 2.16 pV·s
     - ss_fast_passives
   * - Skew of bits 6, 7 and 8 against bit 9
     - 5 ps
     - -1.26 ps
     - ff_slow_passives
   * - Switch source-node rise
     - 0.2 V
     - 0.043 V
     - ss_3v6_cold
   * - Function, short sequence with the carry
     - 0.5 LSB
     - 0.052 LSB
     - fs_3v6_cold, high range
   * - DNL, 16 seeds
     - 1 LSB
     - 0.47 LSB
     - ff_slow_passives
   * - DNL, nominal devices
     - 1 LSB
     - 0.003 LSB
     - ss_fast_passives
   * - Low over high full scale
     - 0.245 to 0.255
     - 0.25007
     - ff_3v0_hot
   * - Data level shifter delay, falling input
     - 1.5 ns
     - 1.21 ns
     - ss_3v6_hot
   * - Clock level shifter delay, falling clock
     - 1.5 ns
     - 1.12 ns
     - ss_3v6_hot

3. Level shifters and clock path
================================

The level-shifter bench drives one data shifter from a kit flip-flop and
loads it with a re-timing flip-flop held transparent and 10 fF of wire. The
clock-path bench drives the clock shifter and both buffer chains into the ten
re-timing flip-flops and their wire. Delays run from half of vddd at the
input to half of vdda at the shifter's output. The rows bound both delays at
1.5 ns, the level shifter's budget in the plan, and both settled levels
within 10% of a rail.

3.1 Mended case
---------------

The first level shifter missed its delay at two crossings. Its input-falling
delay was 1.85 ns at ss_3v6_hot and 1.66 ns at sf_3v6_hot, and the clock
shifter's was 1.75 ns at ss_3v6_hot, because 1.08 V on the thick-oxide
pull-down barely outdrives a latch PMOS that sees 3.6 V. The pull-downs
went from 2/0.45 µm to 4/0.45 µm and the latch PMOS from 0.3/0.8 µm to
0.3/0.5 µm. The rows below keep that case.

The resized shifter also drives the range pin of the DC benches and every
data and clock line of the whole DAC. ``signoff sim signoff/ratiosteer.toml
function --corner tt,ss_cold`` and the same at ss_hot and ff_cold met the
function row at all four CI corners in both ranges, with 0.0065 LSB at most
(high range, ss_hot), and ``signoff sim signoff/ratiosteer.toml range`` met
the range row at all four with 0.25004 to 0.25008. Both runs used the drive
path of the first build.

3.2 Results
-----------

The table below gives the resized shifter at each crossing, from
``make crossings BENCHES="level_shifter clock_path" CORES=2``. Every settled
level was within 0.01% of its rail, so the level rows are not repeated.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14

   * - Crossing
     - Data rise (ns)
     - Data fall (ns)
     - Clock rise (ns)
     - Clock fall (ns)
   * - ss_3v6_cold
     - 0.56
     - 0.96
     - 0.39
     - 0.89
   * - ss_3v6_hot
     - 0.62
     - 1.20
     - 0.43
     - 1.12
   * - sf_3v6_cold
     - 0.48
     - 0.82
     - 0.36
     - 0.77
   * - sf_3v6_hot
     - 0.53
     - 1.05
     - 0.40
     - 0.97
   * - fs_3v6_cold
     - 0.35
     - 0.68
     - 0.23
     - 0.62
   * - fs_3v6_hot
     - 0.41
     - 0.91
     - 0.28
     - 0.84
   * - ff_3v0_hot
     - 0.31
     - 0.83
     - 0.23
     - 0.75
   * - ff_slow_passives
     - 0.16
     - 0.44
     - 0.12
     - 0.40
   * - ss_fast_passives
     - 0.48
     - 0.94
     - 0.32
     - 0.86

Every row is met. The worst case is the data shifter's input-falling delay
of 1.20 ns at ss_3v6_hot. The bench also prints the skew of the clock pair at
the flip-flops, which no row bounds. The complement clock falls 0.30 to
0.66 ns after the clock rises and rises 0.19 to 0.48 ns before it falls, and
the clock's duty cycle at the flip-flops is 52.9% to 57.0%, with the largest
figures at ss_3v6_hot.

4. Bias, current array and switches
===================================

The linearity and range benches hold the switch gates at DC. The linearity
bench turns each bit on alone, and the range bench takes full scale in both
ranges with the bleed currents cancelled.

4.1 Linearity
-------------

The DNL row over 16 fixed mismatch seeds runs at two crossings, because one
seed takes about 40 s of a core. ss_fast_passives leaves the sources the
least headroom, and ff_slow_passives gives them the least overdrive and so
the widest current spread. Every crossing also runs the nominal devices,
whose DNL shows a cell leaving saturation. The table below gives the figures
from ``make crossings BENCHES="linearity" CORES=2``.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20

   * - Crossing
     - Worst DNL, 16 seeds (LSB)
     - Worst INL, 16 seeds (LSB)
     - Nominal DNL (LSB)
   * - ss_3v6_cold
     -
     -
     - 0.0016
   * - ss_3v6_hot
     -
     -
     - 0.0020
   * - sf_3v6_cold
     -
     -
     - 0.0025
   * - sf_3v6_hot
     -
     -
     - 0.0015
   * - fs_3v6_cold
     -
     -
     - 0.0005
   * - fs_3v6_hot
     -
     -
     - 0.0025
   * - ff_3v0_hot
     -
     -
     - 0.0004
   * - ff_slow_passives
     - 0.47
     - 0.29
     - 0.0010
   * - ss_fast_passives
     - 0.45
     - 0.28
     - 0.0025

The worst DNL is 0.47 LSB at ff_slow_passives (seed 3), against the
specification's 1.0 LSB. An earlier run of the same bench with 16 seeds at
ss_3v6_cold gave 0.45 LSB.

4.2 Range ratio
---------------

The table below gives both full scales and their ratio, from
``make crossings BENCHES="linearity range" CORES=2``. A later
``make crossings BENCHES="range" CORES=2`` gave the same ratios.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18

   * - Crossing
     - High range (mA)
     - Low range (mA)
     - Ratio
   * - ss_3v6_cold
     - 2.0490
     - 0.5123
     - 0.25005
   * - ss_3v6_hot
     - 2.0490
     - 0.5124
     - 0.25006
   * - sf_3v6_cold
     - 2.0491
     - 0.5124
     - 0.25004
   * - sf_3v6_hot
     - 2.0492
     - 0.5124
     - 0.25006
   * - fs_3v6_cold
     - 2.0490
     - 0.5123
     - 0.25005
   * - fs_3v6_hot
     - 2.0491
     - 0.5124
     - 0.25006
   * - ff_3v0_hot
     - 2.0483
     - 0.5122
     - 0.25007
   * - ff_slow_passives
     - 2.0492
     - 0.5124
     - 0.25004
   * - ss_fast_passives
     - 2.0481
     - 0.5121
     - 0.25005

Every crossing meets 0.25 within 2%. The largest departure is 0.25007 at
ff_3v0_hot.

5. Whole DAC, function
======================

The function bench runs the whole DAC, logic included, through a short code
sequence with the major carry and compares each settled level with the
end-point line. The row allows 0.5 LSB.

5.1 Drive path of the first build
---------------------------------

The table below gives the largest level error in each range with the drive
path of the first build, from ``make crossings BENCHES="function" CORES=2``
(40 minutes on two cores).

.. list-table::
   :header-rows: 1
   :widths: 22 20 20

   * - Crossing
     - High range (LSB)
     - Low range (LSB)
   * - ss_3v6_cold
     - 0.0004
     - 0.0029
   * - ss_3v6_hot
     - 0.0023
     - 0.0006
   * - sf_3v6_cold
     - 0.0006
     - 0.0053
   * - sf_3v6_hot
     - 0.0028
     - 0.0007
   * - fs_3v6_cold
     - 0.0005
     - 0.0039
   * - fs_3v6_hot
     - 0.0021
     - 0.0008
   * - ff_3v0_hot
     - 0.0041
     - 0.0011
   * - ff_slow_passives
     - 0.0007
     - 0.0060
   * - ss_fast_passives
     - 0.0034
     - 0.0010

Every crossing meets the row. The worst case is 0.0060 LSB in the low range
at ff_slow_passives.

5.2 Drive path that makes before it breaks
------------------------------------------

The table below gives the largest level error in each range with the drive
path that makes before it breaks and the extracted slice, from the whole
run of ``make crossings CORES=8`` on commit 4372556 (13 minutes on eight
cores). Every run found its operating point and reached its transient. On commit 10ec83c, before the weak paths
and the reset of the re-timing flip-flops, five of these eighteen runs had
stopped at the operating point.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20

   * - Crossing
     - High range (LSB)
     - Low range (LSB)
   * - ss_3v6_cold
     - 0.049
     - 0.022
   * - ss_3v6_hot
     - 0.027
     - 0.037
   * - sf_3v6_cold
     - 0.048
     - 0.020
   * - sf_3v6_hot
     - 0.025
     - 0.028
   * - fs_3v6_cold
     - 0.052
     - 0.023
   * - fs_3v6_hot
     - 0.027
     - 0.034
   * - ff_3v0_hot
     - 0.019
     - 0.025
   * - ff_slow_passives
     - 0.047
     - 0.019
   * - ss_fast_passives
     - 0.039
     - 0.018

Every crossing meets the row in both ranges, the worst being 0.052 LSB in
the high range at fs_3v6_cold.

6. Whole DAC, glitch at the major carry
=======================================

The glitch bench holds the net area at the major carry, high range, delay
on, to the specification's 5 pV·s and bits 6 to 8 within 5 ps of bit 9. The
table below gives each crossing with the drive path of the first build, from
``signoff sim`` of the glitch bench on a copy of ``crossings/crossings.toml``
that also held the source-node row (26 minutes on four cores). Skews are
taken where each bit's gates cross, against bit 9, and the range of bits 0
to 5 runs from bit 0 to the bit farthest from it.

.. list-table::
   :header-rows: 1
   :widths: 20 11 11 11 17 9 9 9

   * - Crossing
     - Net (pV·s)
     - Positive lobe (pV·s)
     - Negative lobe (pV·s)
     - Bits 0 to 5 (ps)
     - Bit 6 (ps)
     - Bit 7 (ps)
     - Bit 8 (ps)
   * - ss_3v6_cold
     - 1.211
     - 0.153
     - 1.364
     - 110 to -70
     - 0.9
     - 1.1
     - 1.4
   * - ss_3v6_hot
     - 0.498
     - 0.711
     - 0.214
     - 357 to 51
     - 0.4
     - 0.7
     - 1.2
   * - sf_3v6_cold
     - 1.333
     - 0.188
     - 1.520
     - 144 to -56
     - 0.3
     - 0.5
     - 0.9
   * - sf_3v6_hot
     - 0.095
     - 0.325
     - 0.229
     - 380 to 29
     - -0.7
     - -0.4
     - 0.3
   * - fs_3v6_cold
     - 0.904
     - 0.096
     - 1.000
     - 100 to -40
     - 1.1
     - 1.2
     - 1.6
   * - fs_3v6_hot
     - 0.549
     - 0.748
     - 0.199
     - 307 to 48
     - 0.3
     - 0.6
     - 1.2
   * - ff_3v0_hot
     - 0.037
     - 0.482
     - 0.519
     - 128 to 39
     - -0.5
     - -0.2
     - 0.5
   * - ff_slow_passives
     - 1.081
     - 0.126
     - 1.207
     - 126 to -36
     - 0.5
     - 0.7
     - 1.1
   * - ss_fast_passives
     - 1.469
     - 0.190
     - 1.659
     - -14 to -98
     - 1.2
     - 1.4
     - 1.7

Every crossing meets both rows. The worst net area is 1.47 pV·s at
ss_fast_passives, where every small bit switches 14 to 98 ps before bit 9,
and the largest skew of bits 0 to 5 is bit 0's 380 ps at sf_3v6_hot, which
its weight of one unit keeps small in area. These figures hold for the first
drive path only. Its glitch bench prints neither both outputs alone nor the
rise of the switch source nodes, which the source-node row asks for, so that
row gave no value at any crossing.

6.1 Drive path that makes before it breaks
------------------------------------------

The table below gives each crossing with the drive path that makes before it
breaks on the extracted slice, from the same run as section 5.2. Glitch is
the signed net area of the differential output with its two lobes, then the
two lobes of each output alone. Source rise is the largest rise of the
switch source nodes of bits 0, 5 and 9 at the major carry and at 512 to 511.
Skew is that of bit 6 against bit 9, the largest of bits 6, 7 and 8, which
agree within 0.1 ps, and bit 0's lag behind bit 9 is listed last.

.. list-table::
   :header-rows: 1
   :widths: 18 22 22 12 14 12

   * - Crossing
     - Glitch, lobes (pV·s)
     - outp, outn lobes (pV·s)
     - Source rise (V)
     - Skew 6, 7, 8 (ps)
     - Bit 0 (ps)
   * - ss_3v6_cold
     - -1.24 (+0.63/-1.87)
     - 15.7/17.2, 15.3/15.5
     - 0.043
     - -0.40
     - 674
   * - ss_3v6_hot
     - +1.49 (+2.08/-0.59)
     - 18.3/18.4, 16.3/17.9
     - 0.039
     - 0.57
     - 1270
   * - sf_3v6_cold
     - -1.96 (+0.42/-2.38)
     - 8.2/10.1, 8.1/8.0
     - 0.040
     - -1.24
     - 700
   * - sf_3v6_hot
     - +1.07 (+1.96/-0.89)
     - 11.7/12.1, 9.9/11.3
     - 0.040
     - 0.21
     - 1263
   * - fs_3v6_cold
     - -1.52 (+0.52/-2.04)
     - 13.8/15.3, 13.5/13.5
     - 0.043
     - -0.46
     - 577
   * - fs_3v6_hot
     - +0.65 (+1.62/-0.97)
     - 16.2/16.7, 14.6/15.8
     - 0.039
     - 0.19
     - 1073
   * - ff_3v0_hot
     - -0.82 (+0.97/-1.79)
     - 12.9/14.0, 12.0/12.3
     - 0.033
     - 0.28
     - 759
   * - ff_slow_passives
     - -2.16 (+0.33/-2.48)
     - 8.1/10.0, 8.1/7.9
     - 0.040
     - -1.26
     - 586
   * - ss_fast_passives
     - -2.16 (+0.42/-2.58)
     - 17.2/19.0, 17.2/16.8
     - 0.037
     - -0.17
     - 424

Every crossing meets the glitch row, the skew rows and the source-node row.
The worst net area is -2.16 pV·s at ss_fast_passives and at
ff_slow_passives, where the small bits fall early against bit 9 as at the
CI corners ss_cold and ff_cold. The worst skew of bits 6 to 8 is -1.26 ps
at ff_slow_passives, and the source nodes rise 0.043 V at most. Each output
alone carries lobes of 8 to 19 pV·s, as at the sign-off corners, which the
reduced gate swing takes up.

7. Run time
===========

``make crossings CORES=8`` on commit 4372556 ran whole in one command in 13
minutes on eight cores of an otherwise idle machine (780 s wall, 5612 s of
processor time). The table below gives
its ngspice runs by bench.

.. list-table::
   :header-rows: 1
   :widths: 40 14

   * - Benches
     - ngspice runs
   * - level_shifter, clock_path
     - 18
   * - linearity
     - 41
   * - range
     - 9
   * - function
     - 18
   * - glitch
     - 9

8. Operating point check
========================

A DC point at the edge of convergence is found in one order of a deck's
lines and lost in another, since ngspice numbers the nodes in the order in
which the lines name them and the path of gmin and source stepping follows
that numbering. The operating point check solves the operating point alone
of every whole-DAC deck, so that each case ends in seconds and a failure is
seen as such, not as a transient that starts from a wrong state.

8.1 Cases
---------

Each case is one deck at one parameter set, written as an op-only deck. It
holds the corner's models and parameters, the cells, the deck's own lines
with its includes written out, and a control block that runs ``op`` with
the transient fallback of ngspice switched off. A case converges when ngspice
prints the operating point directly or after dynamic gmin, true gmin or
source stepping, and fails when gmin and source stepping both fail. The
decks run at the parameter sets that their rows use, as the table below
gives.

.. list-table::
   :header-rows: 1
   :widths: 22 40

   * - Deck
     - Parameter sets
   * - glitch
     - range_hi 1 with delay_on 1
   * - glitch_delay
     - range_hi 1
   * - settling
     - range_hi 1 and 0
   * - power
     - range_hi 1
   * - function
     - range_hi 1 and 0
   * - ramp
     - range_hi 1

At tt each deck also runs in three other fixed orders of its element lines,
which are the sources, the stimulus, the output loads and the DAC instance.
The first order reverses them, the second moves the stimulus behind every
other element, and the third takes a source and a load in turn before the
DAC instance and the stimulus. At tt the glitch deck also runs the four
mismatch samples of the glitch row, seeds 1 to 4 with the kit's mismatch
models. That gives 36 cases at tt and 8 at every other corner.

8.2 Running
-----------

``make op-check`` runs three parts one after the other and prints each case
as it ends, with its deck, parameters, order or sample, verdict, stepping
and seconds. The first part is the four CI corners, the second the nine
crossings of section 1, and the third the glitch deck at every combination
of the specification's process, temperature, range and delay, mapped to
corners as ``make glitch`` maps them. The table of every case and the total
counts go to ``build/results/op_check``, and the command fails when a case
fails or a run gives no counts.

::

    make op-check CORES=2
    make op-check OP_PARTS=corners CORES=2

``CORES`` sets the ngspice runs at once, and each run takes one thread.
``SCHEMATIC=1`` simulates the slice's schematic in place of its extracted
layout.

A converging case takes 8 to 70 s of a core, and a failing one ends by count
after some minutes. On commit c93b9e6, the release before the reset of the
re-timing flip-flops, with its extracted slice, the glitch deck at tt
converged in its own order by dynamic gmin stepping in 22 s and failed in
the three other orders, where gmin and source stepping both failed after
352 to 392 s. The check thus finds the dependence on line order that the
review of the drawn slice reports.

8.3 Results
-----------

The table below gives the counts of each part from ``make op-check CORES=8``
on commit 4372556 on the extracted slice, whose circuit and decks are those
of this release. It ran in 11 minutes on an otherwise idle machine. Every
case converged by dynamic gmin stepping, so true gmin and source stepping
were not needed, and no case failed.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 14 14

   * - Part
     - Cases
     - Failures
     - Stepping
     - Longest (s)
   * - CI corners, tt in four orders with four mismatch samples
     - 60
     - 0
     - dynamic gmin
     - 28.5
   * - Nine crossings
     - 72
     - 0
     - dynamic gmin
     - 28.1
   * - Glitch deck at every combination of the specification's words
     - 36
     - 0
     - dynamic gmin
     - 22.9
   * - Total
     - 168
     - 0
     - dynamic gmin
     - 28.5

At tt the four orders of each of the eight deck and parameter sets and the
four mismatch samples of the glitch row all converged, in 10 to 29 s. The
words part maps slow to ss_hot or ss_cold by temperature and fast to
ff_cold, each at -40, 27 and 105 °C in both ranges with the buffers in and
bypassed.
