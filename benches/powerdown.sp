ARCIF power-down current, clock stopped and clock running
* ============================================================================
* powerdown.sp  --  supply currents with PD high
* ============================================================================
.include $ROOT/spice/arcif_core.spice

.param fclk=62e6 per={1/fclk} ckon=0
.param tstop=3u tavg=1u

* ----------------------------------------------------------------------------
* Supplies, input at its common mode
* ----------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}
VCM   cm   0 0.8
RSP   cm   inp 50
RSN   cm   inn 50

* ----------------------------------------------------------------------------
* Controls: PD high from the start, AGC in hold at code 6
* ----------------------------------------------------------------------------
VCK   ckd 0 pulse(0 {vddd*ckon} 0 150p 150p {0.5*per-150p} {per})
RCK   ckd clk 50
RPD   pd    vddd 1k
RRS   rst_n vddd 1k
RM1   mode1 0    1k
RM0   mode0 vddd 1k
RG3   gset3 0    1k
RG2   gset2 vddd 1k
RG1   gset1 vddd 1k
RG0   gset0 0    1k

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

.csparam tstop={tstop} tstart={tstop-tavg}

.option klu

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit; the analog default serves
set xtrtol=7
save i(VDDA) i(VDDD)
tran 1n $&tstop 0 5n
meas tran ia avg i(VDDA) from=$&tstart to=$&tstop
meas tran id avg i(VDDD) from=$&tstart to=$&tstop
let idd = -1e6*ia
let iddd = -1e6*id
echo "idd_ua = $&idd"
echo "iddd_ua = $&iddd"
alterparam ckon=1
reset
tran 1n $&tstop 0 0.5n
meas tran ia avg i(VDDA) from=$&tstart to=$&tstop
meas tran id avg i(VDDD) from=$&tstart to=$&tstop
let idd = -1e6*ia
let iddd = -1e6*id
echo "idd_clk_ua = $&idd"
echo "iddd_clk_ua = $&iddd"
.endc
.end
