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

RESULTS_TABLE

Seconds per clock cycle of the whole DAC at tt: SECONDS_PER_CYCLE. CI wall
time on 8 cores: CI_WALL_TIME.

## 3. Set-up and commands

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem,
Yosys, Python 3 with numpy and pytest, and the sign-off tool `signoff`. Only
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
    make signoff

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
| `signoff/` | sign-off configuration, the copy of the limits and the pending list |
| `doc/` | design review and design notes |
| `tests/` | pytest tests and their cases |

## 5. References

The technique follows F.-T. Chou, C.-M. Chen and C.-C. Hung, "A low-glitch
binary-weighted DAC with delay compensation scheme", Analog Integrated Circuits
and Signal Processing 79 (2014), Sections 3.1 to 3.3. The cascoded unit cell
follows "Analysis and Design 10 bit of Current-Steering Digital to Analog
Converter in CMOS Technology", IJSRD 4 (2016), Section IV.
