# ARCIF VGA offset spread

The offset DAC of arcif_vga steers bias fractions into the stage-1 loads, so it acts on the
stage-1 output (out1p - out1n). Its range each way must cover 4 sigma of the stage-1 output
offset plus 5 mV of upstream offset at the input, which the stage-1 gain of 12 dB makes 20 mV.
The figures below come from `make vga-offset` on 2026-12-20: a 30-sample mismatch run of
benches/vga_offset.sp at the typical corner (fixed seeds, schematic), with the bias at tt, both
inputs at 0.8 V through 50 Ohm, the comparator array in reset as the load, and DAC code 64.
The DAC range is vga_ac's dac_range_mv at the typical corner, without mismatch.

## 1. Offset spread

The spread of the offset over the 30 samples is given below for each node and gain code.

| Node | Gain code | Sigma (mV) |
|---|---|---|
| stage-1 output (out1p - out1n) | 0 | 4.29 |
| stage-1 output (out1p - out1n) | 6 | 3.52 |
| VGA output (OUTP - OUTN) | 0 | 5.51 |
| VGA output (OUTP - OUTN) | 6 | 4.64 |
| VGA output (OUTP - OUTN) | 12 | 14.77 |

The mean stage-1 output offset is -1.58 mV at code 0 and -0.99 mV at code 6.

## 2. Range of the offset DAC

The DAC range each way is 70.9 mV (vga_ac, tt). The table sets it against
4 sigma of the stage-1 output offset plus the upstream offset at each stage-1 gain, without and
with the run's mean offset. The measured range covers the budgeted offset.

| Gain code | Stage-1 gain | Needed (mV) | Left (mV) | Needed with the mean (mV) | Left with the mean (mV) |
|---|---|---|---|---|---|
| 0 | 0 dB | 22.2 | 48.8 | 23.8 | 47.2 |
| 6 | 12 dB | 34.1 | 36.9 | 35.1 | 35.9 |

## 3. Runs

The runs took the CPU times below, summed over the cores that each used.

| Run | CPU (min) |
|---|---|
| vga_offset, 30 samples | 8.1 |
| vga_ac, tt | 6.9 |
