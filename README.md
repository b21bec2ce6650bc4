<!-- ======================================================================
     README.md   ratiosteer, 10-bit current-steering DAC
     ====================================================================== -->

# ratiosteer

ratiosteer is a 10-bit binary-weighted current-steering DAC on IHP SG13G2 for
the waveform and trim output of a microcontroller. It converts 1.2 V words at
100 MS/s into two complementary output currents of 2 µA or 0.5 µA per LSB,
each into 100 Ω and 2 pF. Its main figure is the glitch energy at the major
carry. Variable-delay buffers on bits 0 to 5, switched in by one-sample
look-ahead logic, hold back the small bits so that they switch with the large
ones at that carry.

## 1. Block diagram

The input word and the delay decision are registered at 1.2 V, level-shifted
to the 3.3 V domain and re-timed by one master latch and clock-gated SR latch
per bit. Each switch of a pair has its own phase from one of the two latch
outputs, through the delay buffer (bits 0 to 5) or plain stages (bits 6 to
9) and a driver of bit 6's size, so that the pair makes before it breaks.
Dummy inputs on the stage lines give bits 0 to 5 the lead that their
buffers remove at the major carry. The switches steer cascoded HV PMOS unit
currents into the outputs.

```
 din[9:0] ─►┌──────────┐ code[9:0] ┌──────┐   ┌────────────┐  ┌─────┐  ┌────────┐  ┌──────────┐
 clk ──────►│ control  │──────────►│ level│──►│ re-timing  │─►│delay│─►│ driver │─►│ switches │─► outp
 dly_on ───►│ logic    │ dly_en ──►│ shift│─┐ │ master+SR  │  │ b0-5│  │2 phase │  │ + iso    │─► outn
 rst_n ────►└──────────┘           └──────┘ │ └────────────┘  └─────┘  └────────┘  └────┬─────┘
 range ────────────────────────────► level shift ─────────────────────────┐             │
 iref ──────────────────────────────────────┼──────────────────► bias generator ──► current array
 vctrl ─────────────────────────────────────┴──► delay buffer NMOS gates
```

## 2. Results

The table below gives each row of the specification with its figure at the
typical corner (3.3 V, 1.2 V, 27 °C) and its range over the four CI corners.
Every figure comes from the clean-clone run of `.ci/run` at commit
5cc3c07, whose `signoff run signoff/ratiosteer.toml` ended with SIGNOFF
PASS, every limit of the specification being met and one stretch row missed. The whole-DAC benches simulate the extracted timing slice
(capacitance only) with bits 6 to 9, the bias, the array and the level
shifters as schematic transistors and the control logic as kit standard
cells, so those figures are marked extracted slice. The DC benches (DNL,
range) hold no slice and come from the schematic. The model rows come from
the Python model, which takes its parameters from block runs of the
extracted slice and the schematic at the same corner.

| Row | Limit | Figure at tt | Corners | Source |
|---|---|---|---|---|
| Worst DNL, high range, 16 seeds | at most 1.0 LSB | 0.41 LSB | tt | schematic, CI |
| Glitch at the major carry, delay on | at most 5 pV·s | 0.86 pV·s | 0.19 to 2.16 pV·s | extracted slice, CI |
| Glitch, delay on over delay off | at most 0.5 | 0.29 | tt | extracted slice, CI |
| Full-scale step settling to 0.5 LSB | at most 5 ns | 3.79 ns low, 2.46 ns high | 2.46 to 4.60 ns | extracted slice, CI |
| SFDR near 10 MHz, high range, worst of 4 seeds | at least 52 dB | 71.5 dB | 67.4 to 76.3 dB | model, CI |
| SFDR near 10 MHz, low range, worst of 4 seeds | at least 48 dB | 64.8 dB | 58.6 to 67.1 dB | model, CI |
| Low over high full scale | 0.245 to 0.255 | 0.25005 | 0.25004 to 0.25008 | schematic, CI |
| Supply power, every bit toggling | at most 18 mW | 16.95 mW | 14.41 ss_hot, 14.36 ss_cold, 19.95 ff_cold mW (`signoff sim`) | extracted slice, CI at tt |
| Coarse ramp, 33 codes (function_typical) | at most 0.5 LSB | 0.041 LSB | tt | extracted slice, CI |
| Sequence with the major carry (function_corners) | at most 0.5 LSB | 0.033 LSB high, 0.018 LSB low | 0.013 to 0.050 LSB | extracted slice, CI |
| Model against transistors, glitch with the buffers bypassed | at most 25% | 1.4% (-3.01 against -2.97 pV·s) | tt | model and extracted slice, CI |
| Logic bench, failed checks | 0 | 0 of 8176 cycles, RTL and gates | tt | Icarus, CI |
| Logic reset test, unknown outputs | 0 | 0 | tt | Icarus, CI |
| Logic flow, routing violations | 0 | 0 | slow and fast | OpenROAD, CI |
| Logic flow, worst setup and hold slack, 5% derate | at least 0 ns | 2.12 ns setup, 0.32 ns hold | slow and fast | OpenROAD, CI |

The power limit holds at tt alone, where the DAC takes 16.95 mW with every
bit toggling, inside the 17.1 mW that keeps a 5% margin. The power bench
averages four whole periods of steady toggling. The spare drivers of bits 6
to 8 keep every stage line's load but drive no switch pair, which took 1.29
mW off at tt (design notes). The power at the other corners comes from
`signoff sim` of the power bench on commit 4372556, whose circuit is that of
the CI run.

Two of the three stretch rows are met in the same run. The model SFDR is
67.4 dB in the high range and 58.6 dB in the low range at worst, against 58
dB, both at ff_cold. The glitch stretch of 2 pV·s is missed at ss_cold
and ff_cold (2.16 pV·s each), and stands in the pending list. Every SFDR
figure here comes from the model, which leaves out much of the dynamic error
at each word, so the figures stand above what the circuit gives in a
whole-DAC transistor transient. The project has run no transistor-level
spectrum.

The glitch rows, the settling row and the SFDR rows are taken on the
differential output, outp − outn. One output alone settles more slowly in
the low range, beyond the 5 ns limit at tt, ss_hot and ss_cold, because a
common-mode tail follows each step and the difference cancels it. In the
model, one output alone gives 63.8 to 67.2 dB in the high range and 41.8 to
58.5 dB in the low range, the lowest at ss_hot, which a user who takes one
output single-ended must allow for. The model's noise figure is an estimate
from .noise (14.0 µV rms high and 12.8 µV rms low at tt), since devices are
silent in a transient.

The project's own rows are given in the next table, from the same run.

| Own row | Limit | Figure | Source |
|---|---|---|---|
| Skew of bits 6, 7 and 8 against bit 9 at the carry | within 5 ps | -0.27 ps at tt, -1.26 to 0.74 ps | extracted slice, CI |
| Largest switch source-node rise of bits 0, 5 and 9 | at most 0.2 V | 0.039 V at tt, 0.040 V at most | extracted slice, CI |
| Glitch over four mismatch seeds at tt | at most 5 pV·s | +0.12, -0.50, +0.31 and -1.66 pV·s | extracted slice, CI |
| Unit-weighted skew area of bits 0 to 4 against bit 5, slice alone | at most 0.8 pV·s | 0.057 at tt, 0.59 at most pV·s | extracted slice, CI `signoff run signoff/timing_slice.toml` |

The four mismatch samples depend on the order of the netlist, since the kit
draws each instance's mismatch in turn. The netlist before the spare switch
pairs were left out gave -0.58, -4.49, -0.69 and +2.46 pV·s, so one draw
came within 0.51 pV·s of the limit (design notes).

With the buffers in, the glitch at tt has lobes of +0.84 and -1.70 pV·s on
the differential output. Each output alone carries a doublet of 13 to 19
pV·s a lobe at tt and at the slow corners, and 8 to 10 pV·s at ff_cold,
which the glitch bench prints beside the differential lobes. Its size fits
the gate charge of the switches, coupled into both outputs by gates that
move about 0.4 ns apart because the turn-on gate leads, which the
differential output cancels. The low range settles within the limit at
every corner, but with 0.40 ns to spare at its worst corner, less than the
0.5 ns that the review of the first build asks for after extraction, so
that margin stays in the pending list.

The four planted faults are caught in the same run: the low-range cascode
gate on the wrong line by the range row, one 4-unit source of bit 7 left
out by the model's SFDR row, dly_en taken from bits 0 to 4 only by the logic
bench, and a switch gate without its contact in the slice by LVS.

The timing slice is drawn in Magic (`doc/timing_slice_layout.png`). CI's
`signoff run signoff/timing_slice.toml` finds no DRC error in the kit's
deck and an LVS match. `make extract` draws the slice, runs the checks and
the major-carry glitch at tt on the extracted slice. The datasheet
(`doc/datasheet.rst`) gives every row at every corner with its plots.

`make crossings` runs the glitch bench, the function bench in both ranges
and the shortest bench of every other block at nine crossings of process,
supplies, temperature and passives that CI does not reach. Its whole run on
commit 4372556 met every row at every crossing. The worst glitch is 2.16
pV·s at ss_fast_passives, the worst skew of bits 6 to 8 is -1.26 ps at
ff_slow_passives and the worst function error is 0.052 LSB at fs_3v6_cold.
The crossings document gives each run.

`make op-check` solved the operating point alone of every whole-DAC deck in
168 cases, at the four CI corners, the nine crossings and every combination
of the specification's words, and at tt with the deck's lines in three other
orders and over the four mismatch samples. Every case converged by dynamic
gmin stepping, with no failure (crossings document, section 8.3).

vctrl is 2.0 V at every corner. The glitch bench at tt on the extracted
slice gave +0.46 pV·s with vctrl at 1.8 V and -1.71 pV·s at 2.2 V (design
notes).

The whole of `.ci/run` on a clean clone at commit 5cc3c07 took 18 minutes
on 8 cores, within the 30 minutes that the verification plan allows. The
sign-off rows took 16 minutes of it and the planted faults 2.5. The run at
9ba6e58, with the power bench's tighter toggle check, took 21 minutes and
gave the same figures.

## 3. Set-up and commands

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem,
Yosys, Icarus Verilog, Magic, netgen, KLayout, the OpenROAD flow scripts
under `FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and pytest, and
the sign-off tool `signoff`. Only `SIGNOFF PASS`, the last line of
`signoff run`, is signed off.

Two commands do all the set-up. The first runs the whole DAC at the typical
corner over the full 1024-code ramp and the major carry in both ranges, and
records its figures in `build/results`. The second builds everything and
runs the tests, and is the test command that CI calls.

    make typical
    make test

The design runs below take the specification's words. A wrong corner, range
or missing `PDK_ROOT` stops with an error that names what is allowed, and a
run that fails leaves no figure file behind.

    make glitch CORNER=slow TEMP=105 RANGE=hi DELAY=off
    make linearity RANGE=lo SEEDS=16
    make crossings CORES=4
    make op-check CORES=4
    make signoff

`make typical`, `make glitch`, `make linearity` and `make crossings` print a
line as each run starts and as it ends with its figure. `make glitch` gives
the one record asked for and no mismatch sample. `make op-check` solves the
operating point alone of every whole-DAC deck at the four CI corners, the
nine crossings and every combination of the specification's words, at tt
also for the four mismatch samples of the glitch row and with the deck's
lines in three other orders, and ends with its counts of cases and
failures.

A testbench of the whole DAC holds rst_n and clk low at time zero. The reset
then clears the control logic and every re-timing flip-flop to code 0, so
the DC point has one solution and no nodeset is needed. The benches of this
project set none.

The timing slice is drawn by `make layout`, which `make all` includes.
`make extract` is there for the extracted slice. It checks the slice's DRC
and LVS, extracts it and runs the major-carry glitch at tt on the extracted
slice. `make layout-plot` redraws the picture of the layout in `doc/`.

    make extract

The first command below runs the model bench's block decks at one corner
through `signoff sim`, prints the SFDR figures of the chosen range and draws
its spectrum in `build/model/spectrum_<range>_<corner>.png`. The second writes
`doc/datasheet.rst` and its plots from the whole run of `signoff run
signoff/ratiosteer.toml` in `build/signoff/ratiosteer`, and makes that run
first when it is missing, not whole or older than its inputs.

    make model-sfdr RANGE=hi CORNER=tt
    make datasheet

The delay-control logic has three commands of its own, the same that the
sign-off benches run. The first checks the RTL and the gate netlist against
a reference model on each of 8176 cycles, the second counts unknown outputs
after reset, and the third places and routes the logic in the stock
OpenROAD flow under `FLOW_HOME` on its ihp-sg13g2 platform and prints its
routing violations and its worst setup and hold slack over the slow and
fast corners.

    make logic-bench
    make logic-reset
    make logic-flow

CI runs `.ci/run`, which installs what it uses, builds from source, runs the
tests, runs `signoff run` on each configuration in `signoff/` and prints
`signoff/pending`.

## 4. Files

The project is laid out as follows.

| Folder | Contents |
|---|---|
| `rtl/` | delay-control logic in SystemVerilog and its synthesis to kit cells |
| `logic/` | bench, reset test and reference model of the delay-control logic, and its OpenROAD flow settings |
| `xschem/` | leaf cells, one schematic a cell |
| `spice/` | hand-written levels: `timing_slice` and the top `ratiosteer` |
| `benches/` | ngspice decks, the operating-point include and the stimulus generator |
| `measure/` | measurements of glitch, settling, levels and linearity |
| `model/` | error and noise model of the output, its SFDR and agreement benches and the spectrum plot |
| `signoff/` | sign-off configuration, the copy of the limits, the part shared with the crossings and the pending list |
| `layout/` | Magic script of the timing slice and its plot script |
| `crossings/` | configuration of the crossings outside CI |
| `doc/` | design review, design notes, crossings, the slice layout picture and the datasheet generator |
| `tests/` | pytest tests and their cases |

## 5. References

The technique follows F.-T. Chou, C.-M. Chen and C.-C. Hung, "A low-glitch
binary-weighted DAC with delay compensation scheme", Analog Integrated Circuits
and Signal Processing 79 (2014), Sections 3.1 to 3.3. The cascoded unit cell
follows "Analysis and Design 10 bit of Current-Steering Digital to Analog
Converter in CMOS Technology", IJSRD 4 (2016), Section IV.
