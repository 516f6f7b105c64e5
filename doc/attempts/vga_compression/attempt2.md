# vga_compression: attempt 2 of 3

Row: `vga_compression`, gain compression at 180 mV per comparator gate, worst code, at most 1% at
every corner (project row, review R18). All figures are schematic runs of `benches/vga_ac.sp`
(`signoff sim signoff/arcif.toml vga_ac --corner C`), with the VGA loaded by the real array in reset.

## Attempt 2: native pair 150 um, stage-1 drop 0.45 V
Aim: balance the two corners. Result: 4.3% at ss_hot, 4.5% at ss_cold (code 12), 2.65% at tt.
This is the design in spice/arcif_vga.spice, with the stage-2 load later raised by 0.35 dB of gain
(tt 3.02%, ss_cold 5.66%, both at code 12).
