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

RESULTS_TABLE

## 2. Getting started

The project needs the chip machine's tools on PATH (ngspice 45, Verilator, Yosys, Magic, Netgen,
KLayout) with the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the
project's sign-off: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` is not: it
means that everything failing stands in signoff/pending.

Two commands set up and run it on a fresh machine. The first installs the Python packages, builds
the AGC for d_cosim and runs the whole channel at typical (about 8 minutes of one core); the second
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

CI_TIME
