# vga_compression: attempt 1 of 3

Row: `vga_compression`, gain compression at 180 mV per comparator gate, worst code, at most 1% at
every corner (project row, review R18). All figures are schematic runs of `benches/vga_ac.sp`
(`signoff sim signoff/arcif.toml vga_ac --corner C`), with the VGA loaded by the real array in reset.

## Attempt 1: stage-1 load drop 0.36 V
Aim: more drain headroom for the native stage-1 pair, which had entered triode at ss_hot, code 0
(doc/failures.md, 13). Result: ss_hot code 0 fell to 1.7%, but ss_cold rose to 6.7%, because the
smaller drop leaves less of the half-tail current on the low side at the outer threshold.
