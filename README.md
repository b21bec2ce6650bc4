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
per bit. Each data line then passes its delay buffer (bits 0 to 5) or an equal
plain buffer (bits 6 to 9) and a two-inverter driver that makes both switch
phases. The switches steer cascoded HV PMOS unit currents into the outputs.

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
typical corner (3.3 V, 1.2 V, 27 °C). Every figure comes from the schematic,
with the leaf cells as transistors and the control logic as kit standard
cells, in the run named beside it.

| Row | Limit | Figure at tt | Corners | Run |
|---|---|---|---|---|
| Worst DNL, high range, 16 seeds | at most 1.0 LSB | 0.41 LSB | tt | CI `signoff run` |
| Glitch at the major carry, delay on | at most 5 pV·s | 0.47 pV·s | 0.10 to 1.47 pV·s | CI `signoff run` |
| Glitch, delay on over delay off | at most 0.5 | 0.34 | tt | CI `signoff run` |
| Full-scale step settling to 0.5 LSB | at most 5 ns | 4.14 ns low, 2.33 ns high | 2.23 to 4.45 ns | CI `signoff run` |
| Low over high full scale | 0.245 to 0.255 | 0.2501 | 0.2500 to 0.2501 | CI `signoff run` |
| Supply power, every bit toggling | at most 18 mW | 11.67 mW | tt | CI `signoff run` |
| Coarse ramp, 33 codes (function_typical) | at most 0.5 LSB | 0.0012 LSB | tt | CI `signoff run` |
| Sequence with the major carry (function_corners) | at most 0.5 LSB | 0.0020 LSB high, 0.0012 LSB low | up to 0.0065 LSB | CI `signoff run` |
| SFDR near 10 MHz, high and low range | at least 52 and 48 dB | not built | | the model comes later |
| Model against transistors | at most 25% | not built | | the model comes later |
| Logic bench, reset test, flow and slack | 0 failures, 0 ns slack | not built | | later work |

The project's own rows hold bits 6, 7 and 8 within 5 ps of bit 9 at the
major carry. They measured 0.5, 0.8 and 1.3 ps at tt and at most 1.8 ps at
ss_cold. The own row `glitch_mismatch` holds the major-carry glitch at tt,
high range, delay on, to 5 pV·s over four fixed mismatch seeds. Its four
seeds gave 0.80, 0.85, 0.60 and 0.95 pV·s on the schematic in CI
`signoff run`, with bits 6 to 8 within 18 ps of bit 9 on every seed. Rows
not met or not built are listed in `signoff/pending`, which CI prints. The glitch rows are
judged on the schematic of the timing slice, since the slice is not drawn
yet.

`make crossings` runs the glitch bench, the function bench in both ranges
and the shortest bench of every other block at nine crossings of process,
supplies, temperature and passives that CI does not reach. Every row that
ran is met on the schematic with the first drive path. The worst glitch is
1.47 pV·s with slow transistors against fast passives, and the crossings
document gives each result with the run that made it.

The timing slice is drawn in Magic (`doc/timing_slice_layout.png`), 311 by
107 µm, with every bit driven by a driver of bit 6's size and loaded by
dummy gates and dummy inputs. `signoff run signoff/timing_slice.toml --only
drc,lvs,pex,faults` finds no DRC error in the kit's deck and an LVS match,
and the planted layout fault is caught by LVS. Its own row, the spread of
the switching times of bits 0 to 5 at the 63 to 0 step with the buffers in,
measured 707.6 ps at tt on the extracted slice in `signoff sim
signoff/timing_slice.toml slice --corner tt`, far over its 60 ps, since the
widths of the dummy inputs are not yet set on the extracted slice. The other
corners were not run with these drivers. The row stands in
`signoff/pending`.

The full 1024-code ramp of `make typical`, run once on the schematic at tt
without mismatch and before the level shifter was resized for the crossings, gave a largest level error of 0.0029 LSB in the high range
and 0.0014 LSB in the low range against the end-point line. The low-range
glitch at the major carry, from `make glitch RANGE=lo` at tt, is 0.24 pV·s.

One 10 ns clock cycle of the whole DAC at tt took 18 s of one core with the
20 ps step limit of the glitch benches and 8 s with the 100 ps limit of the
other benches (glitch and settling benches at tt, two runs at once on 8
cores). The whole of `.ci/run` on a clean clone took 22 minutes on 8 cores.

## 3. Set-up and commands

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem,
Yosys, Magic, netgen, KLayout, Python 3 with numpy and pytest, and the
sign-off tool `signoff`. Only
`SIGNOFF PASS`, the last line of `signoff run`, is signed off.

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
    make signoff

The timing slice is drawn by `make layout`, which `make all` includes. The
command below checks its DRC and LVS, extracts it and runs the major-carry
glitch at tt on the extracted slice. `make layout-plot` redraws the picture
of the layout in `doc/`.

    make extract

CI runs `.ci/run`, which installs what it uses, builds from source, runs the
tests, runs `signoff run` on each configuration in `signoff/` and prints
`signoff/pending`.

## 4. Files

The project is laid out as follows.

| Folder | Contents |
|---|---|
| `rtl/` | delay-control logic in SystemVerilog and its synthesis to kit cells |
| `xschem/` | leaf cells, one schematic a cell |
| `spice/` | hand-written levels: `timing_slice` and the top `ratiosteer` |
| `benches/` | ngspice decks, the operating-point include and the stimulus generator |
| `measure/` | measurements of glitch, settling, levels and linearity |
| `signoff/` | sign-off configuration, the copy of the limits, the part shared with the crossings and the pending list |
| `layout/` | Magic script of the timing slice and its plot script |
| `crossings/` | configuration of the crossings outside CI |
| `doc/` | design review, design notes, crossings and the slice layout picture |
| `tests/` | pytest tests and their cases |

## 5. References

The technique follows F.-T. Chou, C.-M. Chen and C.-C. Hung, "A low-glitch
binary-weighted DAC with delay compensation scheme", Analog Integrated Circuits
and Signal Processing 79 (2014), Sections 3.1 to 3.3. The cascoded unit cell
follows "Analysis and Design 10 bit of Current-Steering Digital to Analog
Converter in CMOS Technology", IJSRD 4 (2016), Section IV.
