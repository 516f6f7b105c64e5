# vga_compression: attempt 3 of 3

Row: `vga_compression`, gain compression at 180 mV per comparator gate, worst code, at most 1% at
every corner (project row, review R18). All figures are schematic runs of `benches/vga_ac.sp`
(`signoff sim signoff/arcif.toml vga_ac --corner C`), with the VGA loaded by the real array in reset.

## Attempt 3: stage-2 pair doubled (48 to 96 um)
Aim: a higher gm/Id in stage 2, so that more of its gain comes from degeneration. Run: ss_cold,
code 12, in a copy of the vga_ac run folder with only the pair widths changed. Result: 5.57%
against 5.66%, with the gain up 0.55 dB; no useful change.

## What the runs show
At ss_cold, code 12, the stage-1 output is linear to 0.2% at +-25 mV of input (stage-1 difference
3.82, 3.82 and 3.815 V/V at 6, 12.5 and 25 mV), and the compression grows as the square of the
output swing (0.31%, 1.27% and 5.66% at 90, 180 and 360 mV), so it is the third-order term of
stage 2 (and of stage 1 at codes up to 6, where stage 1 carries the whole swing). Its size is set by
the current modulation of the output pair: 175 mV per side over a load drop of 0.32 V at ss_cold
(0.42 V at tt) is 55% (43%) of the half-tail current. The architecture fixes the drop near 0.4 V
nominal for headroom (section 5 of the architecture: about 0.26 V at ss_cold, 0.55 V at ss_hot),
and the gain of 12 dB per stage then fixes gm_eff/I at about 9.5 per volt, which leaves the
degeneration too little loop gain to linearise a 43 to 55% modulation.

A 1% figure needs the modulation below about 20%: a load whose DC current does not flow in the gain
resistor (PMOS current-source loads with common-mode feedback, so the resistor can be two to three
times larger), or a third stage. Both change the architecture and the power budget, and need the
same review. Until then the row stays in signoff/pending with its best figure.

The design as built (codes 10 to 12 raised by 0.12 dB a step to centre code 12 over the corners)
measures 2.03% at ff_hot, 2.79% at ss_hot, 3.13% at tt and 5.86% at ss_cold, all at code 12
(vga_ac at the four corners).
