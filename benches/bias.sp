arcif_bias testbench
* ==============================================================================
* bias.sp
* Start-up, ramps, span loop and currents of arcif_bias
* ==============================================================================

* ------------------------------------------------------------------------------
* Power-down release
* ------------------------------------------------------------------------------
* Held in power-down from the operating point, released at 1 us with a 1 ns
* edge through 1 kOhm
VDDA  vdda   0      {vdd}
VPD   pdsrc  0      pwl(0 {vdd} 1u {vdd} 1.001u 0)
RPD   pdsrc  pd     1k
XA    vdda   0      pd     a1     a2     a3     ar     arcif_bias

* Consumer diodes, each behind a current probe
VA1   a1     la1    0
VA2   a2     la2    0
VA3   a3     la3    0
VAR   ar     lar    0
XLA1  la1    la1    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA2  la2    la2    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA3  la3    la3    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLAR  lar    lar    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Supply ramps, PD low
* ------------------------------------------------------------------------------
* After each ramp the same instance is taken through power-down once more, so
* its ramp current is compared with its own normal start.
VDDB  vddb   0      pwl(0 0 20u {vdd})
VPDB  pdbsrc 0      pwl(0 0 25u 0 25.001u {vdd} 27u {vdd} 27.001u 0)
RPDB  pdbsrc pdb    1k
XB    vddb   0      pdb    b1     b2     b3     br     arcif_bias
VB1   b1     lb1    0
VB2   b2     lb2    0
VB3   b3     lb3    0
VBR   br     lbr    0
XLB1  lb1    lb1    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB2  lb2    lb2    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB3  lb3    lb3    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBR  lbr    lbr    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

VDDC  vddc   0      pwl(0 0 10m {vdd})
VPDC  pdcsrc 0      pwl(0 0 10.005m 0 10.00501m {vdd} 10.007m {vdd} 10.00701m 0)
RPDC  pdcsrc pdc    1k
XC    vddc   0      pdc    c1     c2     c3     cr     arcif_bias
VC1   c1     lc1    0
VC2   c2     lc2    0
VC3   c3     lc3    0
VCR   cr     lcr    0
XLC1  lc1    lc1    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC2  lc2    lc2    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC3  lc3    lc3    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCR  lcr    lcr    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Span loop, running from the operating point
* ------------------------------------------------------------------------------
VDDL  vddl   0      {vdd}
XD    vddl   0      0      d1     d2     d3     dr     arcif_bias
XLD2  d2     d2     0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD3  d3     d3     0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output compliance, swept from 0.3 V to VDDA - 0.6 V
VSD1  d1     0      0.7
VSDR  dr     0      0.7

* Middlebrook injection at the VR end of the sense unit. A current across the
* unit is a series voltage of that current times its resistance.
IVINJ xd.vr  xd.vs  dc 0 ac 1
IIINJ 0      xd.vr  dc 0 ac 0

* ------------------------------------------------------------------------------
* Ladder replica
* ------------------------------------------------------------------------------
* One span resistor unit, 3.6 kOhm like the flash ladder, measured at 100 uA
ILAD  0      lt     100u
XRL   lt     0      0      sky130_fd_pr__res_high_po w=1.41 l=14.41

.control
set num_threads=1

* Trapezoidal integration leaves a slow false drift in the probe currents after
* the start-up transient, so every run here uses Gear integration.
option method=gear
save v(vdda) i(VDDA) v(pd) i(VA1) i(VA2) i(VA3) i(VAR) v(lt)
save @m.xa.xms2.msky130_fd_pr__pfet_01v8[id] @m.xa.xmkc.msky130_fd_pr__pfet_01v8_lvt[id]
save i(VB1) i(VB2) i(VB3) i(VBR) i(VC1) i(VC2) i(VC3) i(VCR)
save v(xd.vr) v(xd.vs) i(VSD1) i(VSDR)

* ------------------------------------------------------------------------------
* Power-down and release
* ------------------------------------------------------------------------------
tran 1n 3u 0 1n

let istart = abs(@m.xa.xms2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xa.xmkc.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran idd_pd   avg i(VDDA) from=0.5u to=0.95u
meas tran st_pd    avg istart  from=0.5u to=0.95u
meas tran idd_run  avg i(VDDA) from=2.5u to=2.95u
meas tran st_run   avg istart  from=2.5u to=2.95u
meas tran i1       avg i(VA1)  from=2.5u to=2.95u
meas tran i2       avg i(VA2)  from=2.5u to=2.95u
meas tran i3       avg i(VA3)  from=2.5u to=2.95u
meas tran ir       avg i(VAR)  from=2.5u to=2.95u
meas tran vlad     avg v(lt)   from=2.5u to=2.95u
let half = v(vdda)[0] / 2
meas tran t_pd     when v(pd)=$&half fall=1

* Last time each output sits outside 2% of its settled value
let late1 = vecmax(time * (abs(i(VA1) / i1 - 1) gt 0.02))
let late2 = vecmax(time * (abs(i(VA2) / i2 - 1) gt 0.02))
let late3 = vecmax(time * (abs(i(VA3) / i3 - 1) gt 0.02))
let later = vecmax(time * (abs(i(VAR) / ir - 1) gt 0.02))
let latest = max(max(late1, late2), max(late3, later))
let startup_ns = (latest - t_pd) * 1e9

* A bias that never starts settles at leakage, so it is given the whole window
let started = (i1 gt 1u) * (ir gt 2u)
let startup_ns = started * startup_ns + (1 - started) * 2000
let startup_igm_ns = (max(max(late1, late2), late3) - t_pd) * 1e9
let startup_iref_ns = (later - t_pd) * 1e9

let igm_ua = (i1 + i2 + i3) / 3 * 1e6
let iref_ua = ir * 1e6
let idd_ua = -idd_run * 1e6
let idd_pd_ua = -idd_pd * 1e6
let startup_static_ua = st_run * 1e6
let startup_static_pd_ua = st_pd * 1e6
let r_ladder = vlad / 100u
let span_mv = 10 * ir * r_ladder * 1e3
let span_error_db = 20 * log10(span_mv / 360.1)
print startup_ns startup_igm_ns startup_iref_ns igm_ua iref_ua idd_ua idd_pd_ua startup_static_ua startup_static_pd_ua
print span_mv span_error_db

set rlad = "$&r_ladder"
let top = v(vdda)[0] - 0.6
set top = "$&top"

* ------------------------------------------------------------------------------
* Supply ramp of 20 us
* ------------------------------------------------------------------------------
tran 10n 31u 0 10n

meas tran j1 avg i(VB1) from=23u   to=25u
meas tran j2 avg i(VB2) from=23u   to=25u
meas tran j3 avg i(VB3) from=23u   to=25u
meas tran jr avg i(VBR) from=23u   to=25u
meas tran n1 avg i(VB1) from=29.5u to=30.9u
meas tran n2 avg i(VB2) from=29.5u to=30.9u
meas tran n3 avg i(VB3) from=29.5u to=30.9u
meas tran nr avg i(VBR) from=29.5u to=30.9u
let ramp_ratio = min(min(j1 / n1, j2 / n2), min(j3 / n3, jr / nr))
print ramp_ratio

* ------------------------------------------------------------------------------
* Supply ramp of 10 ms
* ------------------------------------------------------------------------------
* A coarse step is enough here because only settled currents are judged, so
* they are read at single instants.
tran 1u 10.02m 0 2u

meas tran k1 find i(VC1) at=10.004m
meas tran k2 find i(VC2) at=10.004m
meas tran k3 find i(VC3) at=10.004m
meas tran kr find i(VCR) at=10.004m
meas tran m1 find i(VC1) at=10.018m
meas tran m2 find i(VC2) at=10.018m
meas tran m3 find i(VC3) at=10.018m
meas tran mr find i(VCR) at=10.018m
let ramp10ms_ratio = min(min(k1 / m1, k2 / m2), min(k3 / m3, kr / mr))
print ramp10ms_ratio

* ------------------------------------------------------------------------------
* Span loop gain
* ------------------------------------------------------------------------------
* The loop instance must sit at its running point, not at zero current
op
let loop_iref_ua = i(VSDR) * 1e6
print loop_iref_ua

* Two runs at one operating point, voltage injection and then current
* injection, combined by Middlebrook's formula. The sense unit is identical to
* the ladder replica, so rlad is its resistance at this corner.
ac dec 40 1k 1g
let vr_vinj = v(xd.vr)
set vinj_plot = $curplot
alter @IVINJ[acmag]=0
alter @IIINJ[acmag]=1
ac dec 40 1k 1g

let tv = -{$vinj_plot}.vr_vinj / ({$vinj_plot}.vr_vinj + $rlad)
let ix = (v(xd.vr) - v(xd.vs)) / $rlad
let ti = (1 - ix) / ix
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
print pm_deg ugf_mhz

* ------------------------------------------------------------------------------
* Output compliance
* ------------------------------------------------------------------------------
dc VSD1 0.3 $top 0.02
let igm_compliance_pct = 100 * (vecmax(i(VSD1)) - vecmin(i(VSD1))) / mean(i(VSD1))
print igm_compliance_pct
dc VSDR 0.3 $top 0.02
let iref_compliance_pct = 100 * (vecmax(i(VSDR)) - vecmin(i(VSDR))) / mean(i(VSDR))
print iref_compliance_pct
.endc
.end
