ARCIF channel ends: large tones at codes 0 and 12 against the ideal quantizer
* ============================================================================
* channel_ends.sp  --  whole channel at manual code 0, then at manual code 12
* ============================================================================
* One run: code 0 with a 400 mV-peak tone, then GSET and the tone step to
* code 12 and a 25.2 mV peak, and after 7 cycles of settling a second window.
* Then the tone steps to a slow sweep through every code at code 12. A second
* transient after `reset` is avoided, because the AGC in d_cosim does not
* restart with the analog circuit (doc/failures.md).
.include $ROOT/spice/arcif_core.spice

* At tt, ss_cold and ss_hot the codes are right from the fifth clock cycle
* and from the fifth cycle after the switch to code 12, so each window keeps
* three spare cycles or more ahead of it. Both steps fall 11.7 ns after a
* rising edge.
.param fin=6.098e6 fclk=62e6
.param apeak0=0.4 apeak12={0.4/10**1.2}
.param tsettle={3.6/fclk} tswitch={tsettle+68/fclk+4n} tsweep={tswitch+72/fclk}
.param tcentre={tsweep+24.5/fclk} tstop={tsweep+47.5/fclk}

* Sweep through every code, 44 samples from 3 cycles after tsweep, centred
* on the zero crossing at tcentre. A 6.098 MHz tone cannot serve: its samples
* repeat every 61 cycles and near the zero crossings lie up to 2 pi A / 61
* apart (62 mV at 600 mV peak), wider than codes 7 and 8 (38.7 mV). Here the
* steps near zero are at most 31 mV (60 mV peak at 0.3 MHz, gain 24.5 dB),
* and the ends of the window reach 453 mV at the comparators (the outer
* threshold plus 2 dB) at 23.5 dB with 6% compression at 360 mV, grown as
* the square of the swing (12% at 453 mV). outer_margin_db_sweep gives the
* margin reached.
.param fsweep=0.3e6 apeaksweep=0.06

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}

* ----------------------------------------------------------------------------
* Tones through 50 Ohm a side, stepped at tswitch and tsweep
* ----------------------------------------------------------------------------
BSP   srcp cm  v = 0.5*(time < {tsweep} ? (time < {tswitch} ? {apeak0} : {apeak12})*sin(2*pi*{fin}*time + 25*pi/180)
+                    : {apeaksweep}*sin(2*pi*{fsweep}*(time - {tcentre})))
BSN   cm   srcn v = 0.5*(time < {tsweep} ? (time < {tswitch} ? {apeak0} : {apeak12})*sin(2*pi*{fin}*time + 25*pi/180)
+                    : {apeaksweep}*sin(2*pi*{fsweep}*(time - {tcentre})))
VCM   cm   0    0.8
RSP   srcp inp  50
RSN   srcn inn  50

* ----------------------------------------------------------------------------
* Clock and controls
* ----------------------------------------------------------------------------
VCK   ckd 0 pulse(0 {vddd} 2n 150p 150p {0.5/fclk-150p} {1/fclk})
RCK   ckd clk 50
VRS   rsd 0 pwl(0 0 40n 0 40.2n {vddd})
RRS   rsd rst_n 1k
RPD   pd    0    1k
RM1   mode1 vddd 1k
RM0   mode0 0    1k
* GSET 0000, then 1100 at tswitch
VG3   g3d 0 pwl(0 0 {tswitch} 0 {tswitch+200p} {vddd})
VG2   g2d 0 pwl(0 0 {tswitch} 0 {tswitch+200p} {vddd})
VG1   g1d 0 0
VG0   g0d 0 0
RG3   g3d gset3 1k
RG2   g2d gset2 1k
RG1   g1d gset1 1k
RG0   g0d gset0 1k

* ----------------------------------------------------------------------------
* Macro and output loads
* ----------------------------------------------------------------------------
XDUT  vdda vddd 0 inp inn clk pd rst_n mode0 mode1 gset0 gset1 gset2 gset3
+     code0 code1 code2 code3 gain0 gain1 gain2 gain3 valid arcif_core
CL0   code0 0 10f
CL1   code1 0 10f
CL2   code2 0 10f
CL3   code3 0 10f
CLG0  gain0 0 10f
CLG1  gain1 0 10f
CLG2  gain2 0 10f
CLG3  gain3 0 10f
CLV   valid 0 10f

.csparam tstop={tstop} first={tsweep+3.2/fclk} last={tsweep+46.3/fclk}

* A charge tolerance of 3e-14 C (default 1e-14) takes fewer time points in
* each decision. At ff_hot on the extracted array this bench gave the same
* exact shares (95.3% and 92.2%), 16 codes and a 4.03 dB sweep margin.
.option klu chgtol=3e-14

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit. At the analog default of 7
* the steps grew to 0.3 ns across a decision at ff_hot and three comparators
* decided wrongly in one cycle; at 3 they stay near 40 ps there, for 30% more
* CPU (channel_ends, ff_hot).
set xtrtol=3
set wr_vecnames
set wr_singlescale
save clk srcp srcn code0 code1 code2 code3 xdut.outp xdut.outn
tran 50p $&tstop 0 0.5n

* Comparator input from the first to the last sample of the sweep window
let vout = v(xdut.outp) - v(xdut.outn)
meas tran peak_pos max vout from=$&first to=$&last
meas tran peak_neg min vout from=$&first to=$&last
let margin = 20 * log10(min(peak_pos, -peak_neg) / 0.3601)
echo "outer_margin_db_sweep = $&margin"

linearize clk srcp srcn code0 code1 code2 code3
let vsrc = v(srcp) - v(srcn)
wrdata channel_ends.dat clk vsrc code0 code1 code2 code3
.endc
.end
