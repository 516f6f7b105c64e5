# ARCIF

ARCIF is the IF back end of a GNSS timing receiver, built as a SKY130 hard macro. It takes the
differential low-IF B1 signal (6.098 MHz, 4 MHz wide, 10 to 150 mV rms) and turns it into a 4-bit
nonuniform code at 62 MHz. A two-stage constant-gm VGA drives fifteen four-input StrongARM
comparators whose references come from a res_high_po ladder with Lloyd–Max taps, and a SystemVerilog
AGC holds the comparator input at 150 mV rms. The macro powers down between timing fixes, keeps its
gain code in VDDD registers, and delivers valid codes within 1 us of waking.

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

Every figure below is from a transistor-level schematic run (no layout is drawn or extracted yet),
made by `.ci/run` on a clean clone of commit 8d93be6 on 2026-12-20, 8 cores, with an empty HOME; the
run on commit bbb5696 (same circuits and benches) gave the same table. The main table is
generated: it is `build/signoff/arcif/spec/table.md` as `signoff run signoff/arcif.toml` wrote it,
copied unchanged. "Where" names the corner (or mismatch sample) of the worst value; Least and
Greatest span the corners. Rows "not measured" belong to parts not built yet; they and the unmet
compression row stand in signoff/pending. The words in brackets in the first column, such as
"(extracted)", are the specification's; the Status column says what was simulated here.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Active power, 62 MHz, mid gain (transistors) | at most 2.4 | 2.0042 | mW | tt | 2.0042 | 2.0042 | met on the schematic |
| Power-down VDDA current, 27 C, clock stopped (transistors) | at most 1 | 0.01299 | uA | tt | 0.01299 | 0.01299 | met on the schematic |
| Wake-up to codes within one code of steady state for 16 samples, bias start-up included (transistors) | at most 1000 | 229.91 | ns | tt | 165.39 | 229.91 | met on the schematic |
| Worst threshold error against its design fraction of the measured outer span, mismatch run (extracted) | at most 20 | 13.475 | mV | tt sample 15 | 3.3844 | 13.475 | met on the schematic |
| VGA bandwidth at 24 dB, loaded by the extracted array (transistors) | at least 40 | 61.37 | MHz | ss_hot | 61.37 | 79.47 | met on the schematic |
| Largest deviation of an adjacent gain step from 2 dB (transistors) | at most 0.5 | 0.090658 | dB | ss_hot | 0.059595 | 0.090658 | met on the schematic |
| Comparator-input rms error from 150 mV, 2048 samples after a 20 dB input step (model) | at most 1.5 |  | dB |  |  |  | not measured |
| Wake-up within 250 ns (transistors) | at most 250 | 229.91 | ns | tt | 165.39 | 229.91 | met on the schematic (stretch) |
| SNR loss against infinite resolution, locked, Gaussian noise with a CW interferer 10 dB above it (model) | at most 0.2 |  | dB |  |  |  | not measured (stretch) |
| Largest model-to-transistor code difference, after delay alignment | at most 1 |  | codes |  |  |  | not measured |
| Share of samples where model and transistor codes are equal | at least 90 |  | % |  |  |  | not measured |
| Whole channel at typical: share of codes equal to the ideal quantizer's | at least 90 | 96.094 | % | tt | 96.094 | 96.094 | met on the schematic |
| Whole channel: largest code error against the ideal quantizer | at most 1 | 1 | codes | tt | 1 | 1 | met on the schematic |
| Bias reaches 98% of its current after power-down is released | at most 500 | 192.78 | ns | ss_cold | 95.355 | 192.78 | met on the schematic |
| Bias current after a 20 us supply ramp, over its settled value | at least 0.98 | 1 | ratio | tt | 1 | 1 | met on the schematic |
| Phase margin of the span reference loop | at least 45 | 60.181 | deg | ff_hot | 60.181 | 66.434 | met on the schematic |
| AGC self-checking bench around the model: failed checks | at most 0 |  | errors |  |  |  | not measured |
| AGC outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack at the slow corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations left by the stock flow | at most 0 |  | violations |  |  |  | not measured |
| Large tone at code 0: largest code error against the ideal quantizer | at most 1 | 1 | codes | tt | 1 | 1 | met on the schematic |
| Large tone at code 12: largest code error against the ideal quantizer | at most 1 | 1 | codes | tt | 1 | 1 | met on the schematic |
| Span of the reference current into a ladder replica, against 360.1 mV (schematic) | at least -0.3, at most 0.3 | 0.056174 | dB | ss_hot | -0.040221 | 0.056174 | met on the schematic |
| Start-up circuit current, settled and running | at most 0.01 | 2.3923e-05 | uA | ff_hot | 3.24e-06 | 2.3923e-05 | met on the schematic |
| Start-up circuit current in power-down | at most 0.01 | 1.5948e-08 | uA | ff_hot | 4.5535e-16 | 1.5948e-08 | met on the schematic |
| Bias current after a 10 ms supply ramp, over its settled value | at least 0.98 | 1 | ratio | tt | 1 | 1 | met on the schematic |
| Gain compression at 180 mV per comparator gate, worst code | at most 1 | 5.8643 | % | ss_cold | 2.0305 | 5.8643 | missed on the schematic |
| VGA gain at code 0 | at least -0.5, at most 0.5 | 0.24128 | dB | ff_hot | -0.11466 | 0.24128 | met on the schematic |
| VGA gain at code 12 | at least 23.5, at most 24.5 | 23.552 | dB | ss_hot | 23.552 | 24.421 | met on the schematic |
| Gain step error with VDDA at 1.98 V and VDDD at 1.62 V | at most 0.5 | 0.18955 | dB | ss_cold vdd=1.98 vddd=1.62 | 0.088463 | 0.18955 | met on the schematic |
| Raising the offset DAC code raises OUTP - OUTN, as the AGC assumes | at least 1, at most 1 | 1 | sign | tt | 1 | 1 | met on the schematic |
| Offset DAC step at the stage-1 output | at most 1.5 | 1.3668 | mV | ff_hot | 0.91978 | 1.3668 | met on the schematic |
| Offset DAC range each way at the stage-1 output | at least 45 | 58.406 | mV | ss_cold | 58.406 | 86.792 | met on the schematic |
| Absolute outer span of the VGA-driven array against 720.2 mV | at least -0.3, at most 0.3 | 0.08315 | dB | ss_cold | -0.019523 | 0.08315 | met on the schematic |
| Power-down VDDA current with the clock left running | at most 1 | 0.018218 | uA | tt | 0.018218 | 0.018218 | met on the schematic |
| Gain code after wake-up against before power-down, clock running and stopped | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |

Per corner, from the same run (schematic; channel: 6.098 MHz, 400 mV peak at code 6, 128 cycles;
ends: 64 cycles at codes 0 and 12; wake-up: worst of clock running and stopped):

| Corner | channel exact | channel power | code 0 exact | code 12 exact | wake-up | VGA bandwidth | compression |
|---|---|---|---|---|---|---|---|
| tt | 96.1% | 2.00 mW | 98.4% | 98.4% | 230 ns | 71.1 MHz | 3.13% |
| ss_cold | 63.3% | 1.38 mW | 85.9% | 62.5% | 230 ns | 65.6 MHz | 5.86% |
| ss_hot | 73.4% | 1.63 mW | 90.6% | 73.4% | 230 ns | 61.4 MHz | 2.79% |
| ff_hot | 96.9% | 2.90 mW | 95.3% | 95.3% | 165 ns | 79.5 MHz | 2.03% |

Every code error at every corner is within one code, as the rows ask, but the exact share falls to
63% at ss_cold and 73% at ss_hot. The cause is the VGA's compression at the outer thresholds
(doc/attempts/vga_compression/), which the present load-drop budget cannot bring to 1%.

The 30-sample threshold run (tt, fixed seeds) gave a worst threshold error of 13.5 mV (sample 15),
an offset sigma of 3.5 mV averaged over the samples (a straight-line residual of each sample's 15
thresholds), and absolute span errors of -0.57 to +0.33 dB under mismatch.

## 2. Getting started

The project needs the chip machine's tools on PATH (ngspice 45, Verilator, Yosys, Magic, Netgen,
KLayout) with the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the
project's sign-off: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` is not: it
means that everything failing stands in signoff/pending.

Two commands set up and run it on a fresh machine. The first installs the Python packages, builds
the AGC for d_cosim and runs the whole channel at typical (7.2 minutes of one core in a
`signoff sim` channel run at tt on 2026-12-20); the second
installs the packages, lints the RTL and runs the tests of the measurement package:

    make channel
    make test

CI runs `.ci/run`, which installs what it uses, builds the AGC from source, runs `make test`, prints
signoff/pending and runs `signoff run` on each configuration in signoff/.

## 3. Layout of the project

The table below lists where each part lives.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: bias, VGA, comparator, flash, AGC wrapper, macro top |
| rtl/ | AGC in SystemVerilog, and the one-vector wrapper that d_cosim loads |
| benches/ | ngspice decks, one a bench, and the Python post-processing they call |
| arcif/ | measurements: Lloyd–Max thresholds, quantizer, delay fit, code comparison, bisection, wake-up time |
| tests/ | pytest tests of the measurements |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review record, design failures, and the attempts on rows out of reach (doc/attempts/) |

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

## 5. Notes on the simulations

The AGC runs inside ngspice through d_cosim (Verilator, built by `make agc`). The logic draws no
supply current in that simulation, so `channel.power_mw` holds the transistor circuits alone: the
analog blocks, the switch-gate buffers, the clock gate and buffer.

CI time: `.ci/run` on a clean clone took 1712 s (28.5 min) on 8 cores on commit bbb5696, and 1912,
1913 and 1931 s in the three runs before it on 2026-12-20, so the 30-minute aim is not held with
margin. Its simulations take about 245 core-minutes, over half of them in the 30-sample threshold
run (run times read from the run folders). CI on 2 cores was not measured: at the same rate it
would need about two hours, at the 120-minute limit, so both times stand in signoff/pending.
