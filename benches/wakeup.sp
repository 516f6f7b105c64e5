ARCIF wake-up: two power-downs, clock running and stopped, against steady codes
* ============================================================================
* wakeup.sp  --  wake-up from power-down at manual code 6, then hold
* ============================================================================
* One run: a steady stretch, a power-down with the clock running, a window,
* a power-down with the clock stopped, a window. The tone repeats every 61
* clocks, so the steady stretch holds the codes of a run without power-down
* for every later sample (arcif/wakeup.py). Each window lasts 81 clocks,
* 1 us and a 16-sample run.
.include $ROOT/spice/arcif_core.spice

.param fin=6.098e6 fclk=62e6 per={1/fclk}
.param apeak={0.4/10**(6/10)}
* power-down and clock gating fall in the clock's low phase
.param tpd1={96*per+12n} tup1={tpd1+19*per}
.param tpd2={tpd1+100*per} tup2={tpd2+19*per} tstop={tpd2+100*per}
.param tck1={tpd2-2*per} tck2={tup2+2*per}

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
* Clock, stopped around the second power-down
* ----------------------------------------------------------------------------
VCK   ckraw 0 pulse(0 {vddd} 0 150p 150p {0.5*per-150p} {per})
BCK   ckd   0 v = v(ckraw)*(1 - u(time-{tck1})*u({tck2}-time))
RCK   ckd   clk 50

* ----------------------------------------------------------------------------
* Controls: manual code 6, then hold (10, 11, 01 so auto is never seen)
* ----------------------------------------------------------------------------
VRS   rsd 0 pwl(0 0 40n 0 40.2n {vddd})
RRS   rsd rst_n 1k
VPD   pdd 0 pwl(0 0 {tpd1} 0 {tpd1+200p} {vddd} {tup1} {vddd} {tup1+200p} 0
+              {tpd2} 0 {tpd2+200p} {vddd} {tup2} {vddd} {tup2+200p} 0)
RPD   pdd pd 1k
VM0   m0d 0 pwl(0 0 120n 0 120.2n {vddd})
RM0   m0d mode0 1k
VM1   m1d 0 pwl(0 {vddd} 160n {vddd} 160.2n 0)
RM1   m1d mode1 1k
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

.csparam tstop={tstop}

* The charge tolerance of channel.sp and channel_ends.sp (3e-14 C), whose
* codes it left unchanged at tt and ff_hot.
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
save clk pd valid code0 code1 code2 code3 gain0 gain1 gain2 gain3
tran 50p $&tstop 0 0.5n
linearize
wrdata wakeup.dat clk pd valid code0 code1 code2 code3 gain0 gain1 gain2 gain3
.endc
.end
