# ARCIF

ARCIF is the IF back end of a GNSS timing receiver, built as a SKY130 hard macro. It takes the
differential low-IF B1 signal (6.098 MHz, 4 MHz wide, 10 to 150 mV rms) and turns it into a 4-bit
nonuniform code at 62 MHz. A two-stage constant-gm VGA drives fifteen four-input StrongARM
comparators whose references come from a res_high_po ladder with Lloyd–Max taps, and a SystemVerilog
AGC steers the comparator input toward 150 mV rms (its auto loop misses the specification's rms row
on band-limited input, signoff/pending). The macro powers down between timing fixes, keeps its gain
code in VDDD registers, and delivers valid codes within 1 us of waking.

```
            VDDA                                                      VDDD
  INP ──►┌──────────┐   ┌──────────┐       ┌─────────────────────┐ T[15:1] ┌───────────────┐──► CODE[3:0]
  INN ──►│ VGA st.1 ├──►│ VGA st.2 ├──────►│ 15 x StrongARM      ├────────►│ AGC (SV)      │──► GAIN[3:0]
         │ 0..12 dB │   │ 0..12 dB │  VCM  │ + SR latch          │         │ encoder, hits,│──► VALID
         └────▲─────┘   └────▲─────┴──────►└──▲──────────▲───────┘         │ gain, offset  │◄── MODE, GSET
              │ S1, DAC      │ S2             │ taps     │ CLKC            └──┬────────────┘◄── RST_N, PD
              └──────────────┴── switch-gate buffers on VDDA ───────────────────┘
                                         ┌────┴─────┐ ┌──┴────────┐
  PD ──► bias: beta multiplier (gm)  ──► │ ladder + │ │ clock gate│◄── CLK
         ZTC span reference (I_REF) ──►  │ CM servo │ │ on VDDD   │
                                         └──────────┘ └───────────┘
```

## 1. Results

Every figure below comes from `.ci/run` on a clean clone of commit f016871 on 2026-12-22, 8 cores,
empty HOME. The runs of 0de2c75 on 2026-12-22 and of 82a2bae and 6c9478c on 2026-12-21 gave the same
figures. The comparator array, its ladder and tap capacitors are simulated from the capacitance
extraction of the drawn flash; the VGA, the bias, the clock and switch buffers are schematics. The
signoff tool marks a row "on the schematic" whenever any block in the run is a schematic, so its
Status column reads so for every row. The main table is `build/signoff/arcif/spec/table.md` as
`signoff run signoff/arcif.toml` wrote it, copied unchanged. "Where" names the corner (or mismatch
sample) of the worst value; Least and Greatest span the corners. Every row that is missed or not
measured stands in signoff/pending with its figure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Active power, 62 MHz, mid gain (transistors) | at most 2.4 | 2.8142 | mW | tt | 2.8142 | 2.8142 | missed on the schematic |
| Power-down VDDA current, 27 C, clock stopped (transistors) | at most 1 | 0.0091834 | uA | tt | 0.0091834 | 0.0091834 | met on the schematic |
| Wake-up to codes within one code of steady state for 16 samples, bias start-up included (transistors) | at most 1000 | 471.84 | ns | ss_cold | 229.91 | 471.84 | met on the schematic |
| Worst threshold error against its design fraction of the measured outer span, mismatch run (extracted) | at most 20 |  | mV |  |  |  | not measured |
| VGA bandwidth at 24 dB, loaded by the extracted array (transistors) | at least 40 | 45.736 | MHz | ss_hot | 45.736 | 59.611 | met on the schematic |
| Largest deviation of an adjacent gain step from 2 dB (transistors) | at most 0.5 | 0.090658 | dB | ss_hot | 0.059595 | 0.090658 | met on the schematic |
| Comparator-input rms error from 150 mV, 2048 samples after a 20 dB input step (model) | at most 1.5 |  | dB |  |  |  | not measured |
| Wake-up within 250 ns (transistors) | at most 250 | 471.84 | ns | ss_cold | 229.91 | 471.84 | missed on the schematic (stretch) |
| SNR loss against infinite resolution, locked, Gaussian noise with a CW interferer 10 dB above it (model) | at most 0.2 |  | dB |  |  |  | not measured (stretch) |
| Largest model-to-transistor code difference, after delay alignment | at most 1 |  | codes |  |  |  | not measured |
| Share of samples where model and transistor codes are equal | at least 90 |  | % |  |  |  | not measured |
| Whole channel at typical: share of codes equal to the ideal quantizer's | at least 90 | 96.875 | % | tt | 96.875 | 96.875 | met on the schematic |
| Whole channel: largest code error against the ideal quantizer | at most 1 | 1 | codes | tt | 1 | 1 | met on the schematic |
| Bias reaches 98% of its current after power-down is released | at most 500 | 187.78 | ns | ss_cold | 89.355 | 187.78 | met on the schematic |
| Bias current after a 20 us supply ramp, over its settled value | at least 0.98 | 1 | ratio | tt | 1 | 1 | met on the schematic |
| Phase margin of the span reference loop | at least 45 | 60.171 | deg | ff_hot | 60.171 | 66.425 | met on the schematic |
| AGC self-checking bench around the model: failed checks | at most 0 |  | errors |  |  |  | not measured |
| AGC outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack at the slow corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations left by the stock flow | at most 0 |  | violations |  |  |  | not measured |
| Large tone at code 0: largest code error against the ideal quantizer | at most 1 | 1 | codes | ss_cold | 0 | 1 | met on the schematic |
| Large tone at code 12: largest code error against the ideal quantizer | at most 1 | 1 | codes | tt | 1 | 1 | met on the schematic |
| Slow sweep past both outer thresholds at code 12: distinct codes seen | at least 16 | 16 | codes | tt | 16 | 16 | met on the schematic |
| Peaks of that sweep at the comparators beyond the outer thresholds | at least 2 | 3.0026 | dB | ss_cold | 3.0026 | 4.0313 | met on the schematic |
| Time from a 1 mV decision to the AGC's capture edge, slower sign | at least 1.5 |  | ns |  |  |  | not measured |
| Spread of the centre threshold over the mismatch samples | at most 3.5 |  | mV |  |  |  | not measured |
| Span of the reference current into a ladder replica, against 360.1 mV (schematic) | at least -0.3, at most 0.3 | 0.056174 | dB | ss_hot | -0.040221 | 0.056174 | met on the schematic |
| Start-up circuit current, settled and running | at most 0.01 | 2.3923e-05 | uA | ff_hot | 3.24e-06 | 2.3923e-05 | met on the schematic |
| Start-up circuit current in power-down | at most 0.01 | 1.5948e-08 | uA | ff_hot | 4.5535e-16 | 1.5948e-08 | met on the schematic |
| Bias current after a 10 ms supply ramp, over its settled value | at least 0.98 | 1 | ratio | tt | 1 | 1 | met on the schematic |
| Gain compression at 180 mV per comparator gate, worst code | at most 1 | 5.8648 | % | ss_cold | 2.0306 | 5.8648 | missed on the schematic |
| VGA gain at code 0 | at least -0.5, at most 0.5 | 0.24128 | dB | ff_hot | -0.11467 | 0.24128 | met on the schematic |
| VGA gain at code 12 | at least 23.5, at most 24.5 | 23.552 | dB | ss_hot | 23.552 | 24.421 | met on the schematic |
| Gain step error with VDDA at 1.98 V and VDDD at 1.62 V | at most 0.5 | 0.18955 | dB | ss_cold vdd=1.98 vddd=1.62 | 0.088463 | 0.18955 | met on the schematic |
| Raising the offset DAC code raises OUTP - OUTN, as the AGC assumes | at least 1, at most 1 | 1 | sign | tt | 1 | 1 | met on the schematic |
| Offset DAC step at the stage-1 output | at most 1.5 | 1.3668 | mV | ff_hot | 0.91978 | 1.3668 | met on the schematic |
| Offset DAC range each way at the stage-1 output | at least 45 | 58.406 | mV | ss_cold | 58.406 | 86.792 | met on the schematic |
| Absolute outer span of the VGA-driven array against 720.2 mV | at least -0.3, at most 0.3 |  | dB |  |  |  | not measured |
| Power-down VDDA current with the clock left running | at most 1 | 0.0090227 | uA | tt | 0.0090227 | 0.0090227 | met on the schematic |
| Gain code after wake-up against before power-down, clock running and stopped | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |

The benches gave the figures below at each corner in the same run (extracted array; channel:
6.098 MHz, 400 mV peak at code 6, 128 cycles, exact share against the nominal gain and, in
brackets, against the gain fitted at that corner; ends: 64 cycles at codes 0 and 12; wake-up:
worst of clock running and stopped; kick: largest move of OUTP - OUTN in the decision window of
the outer thresholds).

| Corner | channel exact | channel power | code 0 exact | code 12 exact | wake-up | VGA bandwidth | kick |
|---|---|---|---|---|---|---|---|
| tt | 96.9% (100%) | 2.81 mW | 100% | 95.3% | 230 ns | 53.2 MHz | 18.1 mV |
| ss_cold | 51.6% (85.2%) | 2.08 mW | 71.9% | 59.4% | 472 ns | 48.9 MHz | 54.4 mV |
| ss_hot | 68.0% (98.4%) | 2.29 mW | 90.6% | 70.3% | 311 ns | 45.7 MHz | 18.0 mV |
| ff_hot | 96.9% (100%) | 3.75 mW | 95.3% | 92.2% | 262 ns | 59.6 MHz | 13.1 mV |

The extracted array misses its timing at the slow corners. At ss_cold and ss_hot the outer
comparators did not decide both ways by the AGC's capture edge in the threshold bench, so no
threshold, span or decision time is measured there, and the kick at ss_cold is 54 mV. Every code
error of the channel is still within one code at every corner, and the sweep shows all 16 codes.
At tt the thresholds lie within 0.50 mV of their design fractions, the span is 0.017 dB off, and a
1 mV decision leaves 3.17 ns to the capture edge (4.71 ns at ff_hot). The active power at tt rose
from 1.93 mW on the schematic (`signoff sim` channel at tt, 2026-12-20, before the array was
drawn) to 2.81 mW with the extraction, over the 2.4 mW row.

signoff/arcif_flash.toml passed DRC (KLayout and Magic), LVS and extraction of the drawn flash,
and its planted wrong-tap fault failed LVS as it must. On its bench of the array alone the
extracted thresholds lie within 0.61 mV of their fractions at tt and 0.44 mV at ff_hot. At ss_cold
and ss_hot that bench too finds an outer comparator undecided at the capture edge, which voids the
run, so flash_threshold_error has no value there (signoff/pending).

The 30-sample threshold run (tt, fixed seeds) gave a worst threshold error of 18.0 mV over 26
samples and a spread of the centre threshold of 3.74 mV against the 3.5 mV project row (figures
computed from the samples' post logs). Samples 8, 12 and 14 give no value, because a comparator
decided differently at levels within a millivolt of each other near its threshold, so the
bisection is not monotonic. Sample 5 gives none because comparator 1 did not decide both ways on its
1 mV probes. At the default charge tolerance only sample 14 was lost (doc/failures.md, 53 and 54).

The crossings of the specification's ranges were run outside CI on the extracted array (`make
crossed`, 2026-12-21, doc/crossed_corners.md). Every crossing missed a row. At ss_m40_1v62_rclow
the channel's code error reached 2, and the threshold bench gave no value, because the outer
comparators again decided late. At the process and resistor crossings the spans missed by up to
0.77 dB, and at ff_m40_1v98 the VGA's gains ran high. All of it stands in signoff/pending.

## 2. Getting started

The project needs the chip machine's tools on PATH (ngspice 45, Verilator, Yosys, Magic, Netgen,
KLayout) with the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the
project's sign-off: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` is not: it
means that everything failing stands in signoff/pending.

Two commands set up and run it on a fresh machine. The first installs the Python packages, builds
the AGC for d_cosim and runs the whole channel at typical on the drawn array (9.3 minutes of wall
time in the CI run of section 1, after drawing the flash, while 12 runs shared 8 cores, and 17
minutes in the run of 82a2bae on the Xeon machine of section 6); the second installs the packages,
lints the RTL and runs the tests of the measurement package:

    make channel
    make test

`make layout` draws the flash into build/layout/arcif_flash.gds (about 11 s of Magic), which every
sign-off configuration reads, since the decks simulate the array's extraction. `make crossed` and
`make vga-offset` run the sweeps outside CI and write their documents in doc/.

CI runs `.ci/run`, which installs what it uses, builds the AGC from source, draws the flash, runs
`make test`, prints signoff/pending and runs `signoff run` on each configuration in signoff/, with
the wall time and CPU of each.

## 3. Layout of the project

The table below lists where each part lives.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: bias, VGA, comparator, flash, AGC wrapper, macro top |
| layout/ | the Magic script that draws the flash, and the script of its picture |
| rtl/ | AGC in SystemVerilog, and the one-vector wrapper that d_cosim loads |
| benches/ | ngspice decks, one a bench, and the Python post-processing they call |
| arcif/ | measurements: Lloyd–Max thresholds, quantizer, delay fit, code comparison, bisection, wake-up time |
| tests/ | pytest tests of the measurements, and the planted faults (tests/faults/) |
| sweeps/ | runs outside CI: crossed corners, VGA offset spread, run times of a signoff run |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review record, design failures, crossed corners, VGA offset spread, layout picture, and the attempts on rows out of reach (doc/attempts/) |

## 4. Interfaces

The macro ports are listed below. Digital pins are VDDD CMOS levels.

| Port | Dir | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V each, common ground |
| INP, INN | in | IF input, 0.8 V common mode |
| CLK | in | 62 MHz sample clock; may run or stop in power-down |
| PD | in | power-down, active high |
| RST_N | in | AGC reset, asynchronous assert, synchronous release |
| MODE[1:0] | in | 00 auto, 01 and 11 hold, 10 manual gain from GSET |
| GSET[3:0] | in | manual gain code, clamped to 12 |
| CODE[3:0] | out | output code, 0 for the most negative input |
| GAIN[3:0] | out | gain code in use, 2 dB a step |
| VALID | out | low in power-down, for 32 cycles after it and after reset |

## 5. Drawn flash

The comparator array, its ladder and its tap capacitors are drawn by layout/arcif_flash.tcl from
the kit's device generators, as one row of 15 abutting units in 800 x 113.4 um. Each comparator is
built from one half and its mirror image about the unit's centre line, so that X and Y, P and N
and the other paired nodes couple alike to every net (in `signoff extract` of the drawn flash of 7eb1fa5, the extracted pairs differ by 0.03 fF at
most, 0.07 fF for P1 and N1). The input pairs are interdigitated with dummies at the row ends.
Taps, INP, INN and VBN run on fixed tracks, and the comparator clock on a 3 um met5 strip. The
detector, its reset and keeper and the first enable inverter sit at the unit's centre, which keeps
DET at 7.5 fF of wiring, and a ground track separates EN from ENB. Each unit also holds its ladder
segment and two 22.22 um MIM tap capacitors.

signoff/arcif_flash.toml runs DRC, LVS and capacitance extraction on the block, and a threshold
bench of the array alone (benches/flash_thresholds.sp) on its extraction at the four corners. That
deck holds no other block: the VGA's outputs are a level 0.45 V below VDDA behind the VGA's own
load resistors and drain capacitance, the reference current is its nominal 10 uA, and the clock
comes from the clock buffer's output stage drawn from the kit's devices. It shares its search with
the VGA-driven thresholds bench (benches/thresholds_search.inc). signoff/arcif.toml simulates the
same extraction in every deck, so only the wire loads outside the array (VGA to array, clock buffer to array, and the
decision and control lines) remain estimates in spice/arcif_core.spice.

![Drawn flash](doc/arcif_flash_layout.png)

## 6. Notes on the simulations

The AGC runs inside ngspice through d_cosim (Verilator, built by `make agc`). The logic draws no
supply current in that simulation, so `channel.power_mw` holds the transistor circuits alone: the
analog blocks, the switch-gate buffers, the clock gate and buffer.

The whole-channel decks set trtol to 3 (xtrtol, because XSPICE lowers it to 1 otherwise). At the
analog default of 7 the simulator stepped 0.3 ns across a decision at ff_hot and three comparators
decided wrongly in one cycle (schematic channel_ends at ff_hot, `signoff sim`, 2026-12-20;
doc/failures.md, 48).

The whole-channel and threshold decks set the charge tolerance to 3e-14 C (default 1e-14), which
took 78 time points a clock cycle instead of 110 and 31% less CPU in a threshold run at tt. Against
the default on the extracted array (`signoff sim` and plain ngspice runs, 2026-12-21), that run
moved thresholds by up to 0.84 mV and the kick from 19.1 to 18.1 mV, and channel at tt and
channel_ends at ff_hot gave the same exact shares, code errors and codes (doc/failures.md, 54).

CI time: `.ci/run` on a clean clone of f016871 took 2664 s on 8 cores, on a machine whose processors
read "AMD EPYC". The two configurations ran at once: the sign-off of signoff/arcif.toml took 2635 s
of wall time and 20440 s of simulation CPU (bash's time around `signoff run`), and that of
signoff/arcif_flash.toml 350 s of wall time and 837 s of CPU in the same minutes. On the same
machine, an hour before, the clean-clone run of 0de2c75, whose decks are the same, took 2241 s of CI
and 17050 s of CPU for signoff/arcif.toml. On a machine whose processors read "Intel Xeon Processor
@ 2.00GHz" the same decks took 35172 s (82a2bae, 4607 s of CI) and 47275 s (6c9478c, 6159 s of CI,
86% of the 7200 s that CI is given), hours apart. The runs on the AMD machine took about half the
CPU of those on the Xeon machine, but no deck was timed alone on both to show how much of that is
the processor, and what made runs on one machine differ by 20 to 35% was not found. The 30-minute
aim is missed, and CI on 2 cores was not measured; both stand in signoff/pending. The tables below
give the wall time of each run in the CI run of f016871, from its run folders (`python3
sweeps/run_times.py build/signoff/NAME/spec`). Each run is one ngspice thread. For the first 5.3
minutes both configurations shared the 8 cores, so 12 runs were live at once. The runs of those
minutes (the wake-up runs, channel at tt, power-down, the first two threshold samples and the four
runs of the flash) therefore read longer than their CPU; after that, 8 ran at once.

| Bench (signoff/arcif.toml) | Runs | Shortest (min) | Longest (min) | In all (min) |
|---|---|---|---|---|
| bias | 4 | 0.1 | 0.2 | 1 |
| channel | 4 | 7.3 | 9.3 | 32 |
| channel_ends | 4 | 8.5 | 9.9 | 37 |
| powerdown | 1 | 5.3 | 5.3 | 5 |
| thresholds | 34 | 4.0 | 7.0 | 188 |
| vga_ac | 8 | 2.1 | 2.8 | 20 |
| wakeup | 4 | 14.1 | 14.6 | 58 |
| all | 59 | | | 341 |

| Bench (signoff/arcif_flash.toml) | Runs | Shortest (min) | Longest (min) | In all (min) |
|---|---|---|---|---|
| thresholds | 4 | 4.2 | 5.2 | 19 |

Against the budgets of the architecture (a threshold sample 2 minutes, a channel run 3, a wake-up
run 5, power-down 2), every whole-channel run on the extracted array in that run is 2.4 to 3.3 times
over, and a threshold sample 2.0 to 3.5 times.
