ARCIF channel: 6.098 MHz tone at code 6 against the ideal quantizer
* ============================================================================
* channel.sp  --  whole channel at manual code 6
* ============================================================================
.include $ROOT/spice/arcif_core.spice

.param fin=6.098e6 fclk=62e6 gain_code=6
.param apeak={0.4/10**(gain_code/10)}
.param tsettle=0.3u tstop={tsettle+136/fclk}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}

* ----------------------------------------------------------------------------
* Tone through 50 Ohm a side
* ----------------------------------------------------------------------------
VSP   srcp cm  sin(0 {apeak/2} {fin} 0 0 25)
VSN   cm   srcn sin(0 {apeak/2} {fin} 0 0 25)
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
RG3   gset3 0    1k
RG2   gset2 vddd 1k
RG1   gset1 vddd 1k
RG0   gset0 0    1k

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

.csparam tsettle={tsettle} tstop={tstop} supply_a={vdd} supply_d={vddd}

* A charge tolerance of 3e-14 C (default 1e-14) takes fewer time points in
* each decision. At tt on the extracted array this bench gave the same codes
* (96.9% exact, 100% with the gain fitted) and 2.81 mW against 2.80 mW.
.option klu chgtol=3e-14

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit. At the analog default of 7
* the steps grew to 0.3 ns across a decision at ff_hot and three comparators
* decided wrongly in one cycle; at 3 they stay near 40 ps there, for 30% more
* CPU (channel_ends, ff_hot).
set xtrtol=3
save clk srcp srcn code0 code1 code2 code3 i(VDDA) i(VDDD)
tran 50p $&tstop 0 0.5n
meas tran idda avg i(VDDA) from=$&tsettle to=$&tstop
meas tran iddd avg i(VDDD) from=$&tsettle to=$&tstop
let power_vdda = -1e3*idda*supply_a
let power_vddd = -1e3*iddd*supply_d
let power = power_vdda + power_vddd
echo "power_vdda_mw = $&power_vdda"
echo "power_vddd_mw = $&power_vddd"
echo "power_mw = $&power"
linearize clk srcp srcn code0 code1 code2 code3
let vsrc = v(srcp) - v(srcn)
set wr_vecnames
set wr_singlescale
wrdata channel.dat clk vsrc code0 code1 code2 code3
.endc
.end
