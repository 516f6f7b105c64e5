==========================
ARCIF design review record
==========================

1. Scope
========

The architecture was reviewed before circuit work by reviewers who had no part in it. Each fault
they could show is kept below with its failing case, its severity, the fix taken into the design and
the test or run that covers it. A second reading of the plan added the cases R23 to R25, and a review of the first cut's netlists and
waveforms added R26 to R38. The last
column says whether that test exists in the project now; "pending" rows stand in signoff/pending.

2. Findings
===========

The table lists every finding in the order it was raised.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - Two equal 60 MHz stages cascade to 38.6 MHz, below the 40 MHz row at 24 dB.
     - high
     - Stage 2 alone is the dominant pole (about 2.7 kOhm into the array); stage 1 is designed for
       150 MHz at ss_hot.
     - vga_bandwidth at every corner; vga_ac prints pole1_mhz and pole2_mhz
     - yes (schematic load; extracted array pending)
   * - R2
     - 3.5 x 5 mV of offset plus fixed errors exceeds 20 mV, and the outer comparators move every
       target through the measured span.
     - high
     - 3.5 mV offset sigma per comparator, tap decoupling, statistical budget.
     - threshold_error over 30 samples
     - yes (schematic; extracted pending)
   * - R3
     - Hit counts of a 4 MHz wide input sampled at 62 MHz are correlated, so fixed-window rules
       move the gain at the target level.
     - high
     - Acquisition on the 0.7995 sigma count with sized steps, sequential tracking, band-limited
       noise in the model.
     - agc_rms, agc_bench
     - pending (model and logic bench); the RTL still tracks on fixed 2048-sample windows
   * - R4
     - The AGC counted through power-down and walked the gain and DAC; blanking ended before the
       bias settled.
     - high
     - Asynchronous PD flag, every counter and stepper held to the end of a 32-cycle blanking,
       interrupted window discarded.
     - wakeup (clock running, gain compared); agc_bench case
     - wakeup yes; agc_bench pending
   * - R5
     - Tails from the reference current leave 1/gm untracked, so code 12 gives 21.6 to 22.5 dB at
       ff_hot.
     - medium
     - Constant-gm tails mirrored from the beta multiplier.
     - vga_gain_code0, vga_gain_code12 at every corner; agc_rms
     - yes; agc_rms pending
   * - R6
     - The 1.5 dB rms budget had no margin.
     - medium
     - 0.3 dB span, 0.3 dB step, 0.6 dB regulation, 0.3 dB margin.
     - agc_rms, gain_step, span_reference_error
     - gain_step and span yes; agc_rms pending
   * - R7
     - A DAC code set at one stage-1 gain is wrong by the gain ratio after a stage-1 step.
     - medium
     - The AGC rescales the DAC code by the stage-1 gain ratio on every stage-1 step, and
       saturates it.
     - agc_bench case with an offset and a 20 dB step
     - pending (RTL has the rescale)
   * - R8
     - Tail sinks enter triode at ss_cold on the outer codes.
     - medium
     - Headroom budget at ss_cold and ss_hot, low-Vdsat sinks, lvt stage 2.
     - vga_compression at every corner
     - yes
   * - R9
     - A ramp threshold search costs 17 CPU-hours; the model needs thresholds at every corner.
     - medium
     - Bisection in about 100 cycles; nominal thresholds at every corner.
     - thresholds bench; CI wall time in the README
     - yes
   * - R10
     - A step that arrives while tracking is followed one code per window.
     - high
     - Return to acquisition on more than 30 outer hits in two 64-sample windows or 768 samples
       without one.
     - agc_rms with steps after lock; agc_bench
     - pending (RTL has the rules)
   * - R11
     - With the clock stopped a sampled PD is never seen, so no blanking follows.
     - high
     - PD sets a flag asynchronously, released on the clock into blanking.
     - wakeup with the clock stopped; agc_bench case
     - wakeup yes; agc_bench pending
   * - R12
     - Stage-1 NMOS switches at the native source level are as large as the degeneration; VDDD
       gate drive changes the gain.
     - medium
     - lvt switches in stage 1; switch gates driven by VDDA-side buffers from the VDDD codes.
     - gain_step, gain_step_mixed_supply at every corner
     - yes
   * - R13
     - A constant-current ZTC point drifts 0.64 dB under the beta multiplier's current.
     - medium
     - V_Z device sized for zero drift under its own current.
     - span_reference_error at every corner
     - yes
   * - R14
     - A two-code step down from code 1 wraps; GSET above 12, MODE 11 and asynchronous buses are
       undefined; auto starts from an undefined state.
     - medium
     - Signed saturating gain arithmetic, GSET clamp, MODE 11 as hold, synchronised buses, entry
       to auto from the gain in use.
     - agc_bench
     - pending (RTL has the fixes)
   * - R15
     - A clock buffer ahead of the PD gate draws 5.6 uA in power-down with the clock running.
     - low
     - PD gates CLK at the pin on VDDD, ahead of the VDDA clock buffer.
     - powerdown_current_clock_running
     - yes
   * - R16
     - Kickback with a shared tail scales every threshold, which the fraction-based row cannot see.
     - high
     - Per-pair tails, tap decoupling, array driven through the VGA output resistance, absolute span
       held to 0.3 dB.
     - threshold_span at every corner; agc_rms
     - threshold_span yes; agc_rms pending
   * - R17
     - A native pair at L = 0.5 um runs out of headroom at ss_hot on the outer codes.
     - high
     - Native pair at L near 0.9 um.
     - channel_code0, channel_code12 at every corner; vga_gain rows
     - yes
   * - R18
     - 3 to 4% compression at the outer threshold costs 6 to 7% of exact codes.
     - medium
     - Compression held to 1%; the model carries the measured compression.
     - vga_compression; channel_typical; model_exact
     - model_exact pending
   * - R19
     - Buying comparator offset with latch area breaks the power row.
     - high
     - Integration gain with a small latch.
     - threshold_error and active_power; offset_sigma_mv and flash_power_mw printed
     - yes
   * - R20
     - Kickback swings undecoupled taps; large tap capacitors break the wake-up.
     - high
     - Isolation inside the comparator, ladder near 100 uA, tap RC under 25 ns.
     - threshold_error, threshold_span, wakeup
     - yes
   * - R21
     - CI exceeds 120 minutes on two cores.
     - medium
     - Bisection thresholds, coarse maximum steps, short fault benches.
     - CI wall time printed by .ci/run and recorded in the README
     - 8 cores yes, 2664 s and 2241 s in the clean-clone runs of f016871 and 0de2c75 (AMD EPYC;
       4607 s and 6159 s in those of 82a2bae and 6c9478c on an Intel Xeon at 2.00 GHz), over the
       30-minute aim; 2 cores not measured (both in signoff/pending)
   * - R22
     - A +-31 mV DAC covers 2 to 4 sigma of the stage-1 offset and no upstream offset.
     - low
     - About +-50 mV at the stage-1 output with an LSB of at most 1.5 mV.
     - offset_dac_range, offset_dac_lsb; VGA offset sigma as a make target
     - rows yes; make target pending
   * - R23
     - With the signal pair and the reference pair each on its own current-source tail, the outer
       comparators see 360 mV on each pair and steer both tails fully, so a 1% tail mismatch
       decides them.
     - high
     - Each pair takes one signal gate and one reference gate (INP with REFP, INN with REFN), and
       the ladder midpoint is servoed to the VGA output common mode.
     - threshold_error over 30 samples; thresholds bench at every corner
     - yes
   * - R24
     - A reversed offset DAC, or opposite code polarity in the RTL, passes every row because the
       channel runs in manual gain with the offset loop frozen.
     - high
     - The VGA bench measures the DAC sign and step at every corner and holds the sign as a row;
       the model takes both.
     - offset_dac_sign, offset_dac_lsb; a d_cosim tracking run with a planted offset
     - sign row yes; tracking run pending
   * - R25
     - A loop that reaches its code late still passes the block-averaged rms figure.
     - medium
     - The agc_rms run also fails if the gain in use at any sample from 2048 on is more than 2 dB
       from the gain that gives 150 mV.
     - agc_rms
     - pending (model)

   * - R26
     - The comparators kick the VGA output by 36 mV at tt and up to 60 mV at ss_cold inside the
       decision window, because X and Y fall into the pair drains and the cascodes leave
       saturation; codes 0 and 15 never appear at ss_cold.
     - high
     - Integration ends on a detector of X and Y at a swing that keeps the cascodes saturated; the
       cascodes are gated by EN and the pair drains are steered to VDDA when integration ends.
     - kick_mv of the thresholds bench at every corner; channel_all_codes
     - yes
   * - R27
     - The exact share at ss_cold falls to 63% from the gain, the compression and the flash.
     - medium
     - R26 for the flash; a second exact share with the gain fitted.
     - exact_fitted_pct and gain_fitted_db in channel and channel_ends
     - yes (model_match pending)
   * - R28
     - The threshold bench drives the array from fixed sinks at another common mode.
     - high
     - arcif_vga with its own bias drives the array at code 6 through the macro's wire load, by DC
       steps of its input through 50 Ohm.
     - threshold_error (30 samples), threshold_span at every corner
     - yes
   * - R29
     - Decisions at ss_cold settle after the AGC's capture edge.
     - medium
     - Shorter integration; the bench reads just before the capture edge.
     - decision_margin at every corner
     - yes
   * - R30
     - A dead outer comparator passes the channel rows; the delay window spans 1.7 periods.
     - high
     - A slow sweep past both outer thresholds by at least 2 dB must show all 16 codes; delay
       window -4 to +8 ns.
     - channel_all_codes, channel_sweep_margin at every corner
     - yes
   * - R31
     - The ladder servo's pass device has 156 mV of headroom at ss_cold.
     - medium
     - Headroom and servo offset printed at every corner; the four-input pairs cancel the offset.
     - pass_headroom_mv and servo_offset_mv of the thresholds bench
     - printed; headroom unchanged
   * - R32
     - DET is pulled below VSS and P above VDDA.
     - low
     - A keeper on DET (XKD) and reset devices on P, N, QP and QN.
     - comparator waveforms at the worst corner
     - run once (section 5)
   * - R33
     - The head resistance does not cancel in the span as commented.
     - low
     - Comments now say what holds; the spans were run at every corner.
     - span_reference_error, threshold_span
     - yes
   * - R34, R36
     - CI time grows past its aim; the CPU sum did not close.
     - high
     - Tighter benches and a CPU table; CI prints its wall time and CPU; a charge tolerance of
       3e-14 C in the whole-channel and threshold decks; the two configurations run at once.
     - .ci/run output; README CPU table
     - printed; aim missed (signoff/pending)
   * - R35
     - An earlier end of integration raises the comparator offset.
     - high
     - Offset sigma held by a row, bought with integration swing and latch device choice.
     - comparator_offset_sigma (30 samples)
     - yes
   * - R37
     - Three planted faults could not fail their checks.
     - high
     - Start-up gate tied so the device never kicks; wrong tap in the layout script with
       build = "make layout"; span-mirror fault in the bias.
     - [[fault]] startup_gate, wrong_tap
     - two yes; span mirror and gain-step faults pending (model)
   * - R38
     - Active power defined two ways.
     - medium
     - Channel power plus the flow's logic power, held at tt.
     - a row beside active_power
     - pending (flow)

3. Runs behind R23 to R25
=========================

R23 was run on one comparator at tt at the outer threshold (360.1 mV), driven from ideal sources
through 100 Ohm, with a 12-step bisection over 0 to 720 mV. The table gives the threshold found.

.. list-table::
   :header-rows: 1

   * - Pairing
     - Equal tails
     - Tail B 1.2% high
     - Tail A 1.2% high
   * - INP with REFP, INN with REFN (built)
     - 360.09 mV
     - 360.09 mV
     - 360.09 mV
   * - signal pair and reference pair
     - 360.09 mV
     - never trips
     - 232.8 mV

R24 needs no simulation to show: no bench of the plan closed the offset loop. The VGA bench now
prints the DAC sign and step at every corner. R25 was worked by hand: 552 samples at 0.011 of the
target power and 1496 at 1.12 average to 0.82 of it, -0.9 dB, inside the 1.5 dB row, while the level
at sample 2048 is 19.5 dB low.

4. Runs of the first cut
========================

The runs below are the benches of ``signoff run signoff/arcif.toml`` in ``.ci/run`` on a clean clone
(commit 8d93be6, 2026-12-20), all on transistor-level schematics at the four corners unless a row
names fewer. No layout is drawn, so no figure here is extracted.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Finding
     - Run
     - Result
   * - R1
     - vga_ac at code 12, loaded by the array in reset and the estimated wiring
     - 61.4 to 79.5 MHz; stage-1 pole 95 to 123 MHz (under the 150 MHz of the fix, yet the row
       holds), stage-2 pole 105 to 139 MHz
   * - R2, R19
     - thresholds, 30 samples at tt, array driven through a VGA-like output
     - worst 13.5 mV against 20 mV; offset sigma about 3.5 mV; flash 1.11 mW at tt
   * - R4, R11
     - wakeup, one run with a power-down with the clock running and one with it stopped
     - 165 to 230 ns; gain code unchanged in both
   * - R5, R12
     - vga_ac, every code, and at VDDA 1.98 V with VDDD 1.62 V
     - code 0 -0.11 to +0.24 dB, code 12 23.55 to 24.42 dB, step error at most 0.19 dB
   * - R8, R18
     - vga_ac compression at 180 mV per gate at every corner; channel at tt
     - 2.0 to 5.9%, unmet (doc/attempts/vga_compression/); channel 96.1% exact at tt
   * - R9, R21
     - thresholds by bisection (5 steps a comparator, 75 cycles); CI wall time
     - 1712 to 1931 s on 8 cores over four runs, about the 30-minute aim; 2 cores not measured
       (signoff/pending)
   * - R13, R16
     - bias span error; thresholds absolute span at every corner
     - -0.04 to +0.06 dB; -0.02 to +0.08 dB
   * - R15
     - powerdown with the clock running
     - 0.018 uA
   * - R17
     - channel_ends, large tone at codes 0 and 12
     - within one code at every corner
   * - R20
     - thresholds ladder settling from power-down; wakeup
     - ladder within 0.1% after 281 to 511 ns; wake-up as above

5. Runs behind R26 to R38
=========================

The runs below are the benches of ``signoff run signoff/arcif.toml`` in ``.ci/run`` on a clean clone
of commit bdb2250 (2026-12-21), with the comparator array, ladder and tap capacitors simulated from
the extraction of the drawn flash and the other blocks from their schematics, unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Finding
     - Run
     - Result
   * - R26
     - thresholds, kick of OUTP - OUTN in the decision window of the outer thresholds
     - 18.1 mV at tt, 18.0 at ss_hot, 13.1 at ff_hot, 54.4 at ss_cold, where the cascodes still
       leave saturation before the detectors fire (doc/failures.md, 51); unmet at ss_cold
   * - R26, R30
     - channel_ends, slow sweep at code 12 past both outer thresholds
     - all 16 codes at every corner, peaks 3.00 to 4.03 dB beyond the outer thresholds
   * - R27
     - channel, exact share against the nominal and the fitted gain
     - 96.9% and 100% at tt and ff_hot, 51.6% and 85.2% at ss_cold, 68.0% and 98.4% at ss_hot
   * - R28
     - thresholds, 30 samples at tt and the four corners
     - at tt 0.50 mV error and +0.017 dB span; 26 samples at most 18.0 mV, samples 5, 8, 12
       and 14 without a value; no value at ss_cold and ss_hot (signoff/pending); on the array
       alone (signoff/arcif_flash.toml) 0.62 mV at tt and 0.44 mV at ff_hot
   * - R29
     - thresholds, 1 mV decision against the capture edge
     - 3.17 ns to spare at tt, 4.71 ns at ff_hot; not decided in time at ss_cold and ss_hot
   * - R31
     - thresholds, servo offset and pass-device headroom at tt
     - +3.7 mV and 234 mV
   * - R32
     - one schematic comparator on the outer tap at +362 mV, four corners, outside CI
     - DET within its keeper's hold; X peaks 141 to 205 mV and N 105 to 189 mV above VDDA in reset
       (signoff/pending)
   * - R33
     - bias and thresholds spans
     - -0.04 to +0.06 dB (bias); +0.017 dB at tt and -0.012 dB at ff_hot (thresholds)
   * - R34, R36
     - CI time and the run times of each bench
     - 686 CPU-minutes for signoff/arcif.toml against about 240, CI 5449 s on 8 cores (README,
       section 6)
   * - R35
     - thresholds, spread of the centre threshold over the mismatch samples
     - 3.74 mV over 26 samples against 3.5 mV (signoff/pending)
   * - R37
     - the faults startup_gate (bias_startup) and wrong_tap (lvs of signoff/arcif_flash.toml)
     - both caught in the same run

6. Lesser findings
==================

The lesser findings were taken into the design as follows.

- Inverters isolate the NAND SR latch from the StrongARM outputs (comparator netlist).
- No native device sits in a power-down current path (powerdown bench).
- The offset DAC saturates and is held during acquisition (RTL; agc_bench pending).
- The wake-up time is taken at the first sample of the 16-sample run (arcif/codes.py, tested).
- The start-up's static current is printed at every corner, with a 10 ms ramp
  (startup_static_current, bias_slow_ramp_startup).
- The CW lock point comes from the model (pending).
- The channel benches run in manual gain with the offset loop frozen (channel, channel_ends).
