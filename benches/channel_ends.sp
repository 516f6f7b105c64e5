ARCIF channel ends: large tone at codes 0 and 12 against the ideal quantizer
* ============================================================================
* channel_ends.sp  --  whole channel at manual code 0, then at manual code 12
* ============================================================================
* One run: code 0 with a 400 mV-peak tone, then GSET and the tone step to
* code 12 and a 25.2 mV peak, and after 14 cycles of settling a second window.
* A second transient after `reset` is avoided, because the AGC in d_cosim
* does not restart with the analog circuit (doc/failures.md).
.include $ROOT/spice/arcif_core.spice

.param fin=6.098e6 fclk=62e6
.param apeak0=0.4 apeak12={0.4/10**1.2}
.param tsettle=0.3u tswitch={tsettle+68/fclk+4n} tstop={tswitch+78/fclk}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}

* ----------------------------------------------------------------------------
* Tone through 50 Ohm a side, its amplitude stepped at tswitch
* ----------------------------------------------------------------------------
BSP   srcp cm  v = 0.5*(time < {tswitch} ? {apeak0} : {apeak12})*sin(2*pi*{fin}*time + 25*pi/180)
BSN   cm   srcn v = 0.5*(time < {tswitch} ? {apeak0} : {apeak12})*sin(2*pi*{fin}*time + 25*pi/180)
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

.csparam tstop={tstop}

.option klu

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit; the analog default serves
set xtrtol=7
set wr_vecnames
set wr_singlescale
save clk srcp srcn code0 code1 code2 code3
tran 50p $&tstop 0 0.5n
linearize
let vsrc = v(srcp) - v(srcn)
wrdata channel_ends.dat clk vsrc code0 code1 code2 code3
.endc
.end
