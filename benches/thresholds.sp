thresholds: bisection of the fifteen flash thresholds
* ============================================================================
* thresholds.sp  --  bisection of the fifteen flash thresholds
* ============================================================================

.param period = 16.129n

* ----------------------------------------------------------------------------
* Supplies, power-down and bias
* ----------------------------------------------------------------------------
* The flash and the clock buffer have supplies of their own for their power.
VDD    VDDA   0      {vdd}
VFL    VFLASH 0      {vdd}
VCB    VCLOCK 0      {vdd}
VPD    PD     0      pwl(0 {vdd} 20n {vdd} 20.1n 0)

XBIAS  VDDA 0 PD IGM1 IGM2 IGM3 IBC IREF arcif_bias
VGM1   IGM1   0      0.7
VGM2   IGM2   0      0.7
VGM3   IGM3   0      0.7

* ----------------------------------------------------------------------------
* Input drive, as the VGA output stage
* ----------------------------------------------------------------------------
* Each side hangs from VDDA on a load resistor with a current sink below it,
* so the common mode moves with the resistor corner like the VGA's.
XRLP   VDDA   INP    0      sky130_fd_pr__res_high_po w=1.41 l=10.5
XRLN   VDDA   INN    0      sky130_fd_pr__res_high_po w=1.41 l=10.5
XRLC   VDDA   VCM    0      sky130_fd_pr__res_high_po w=1.41 l=10.5
IINP   INP    0      dc 150u
IINN   INN    0      dc 150u
ICM    VCM    0      dc 150u
CWP    INP    0      200f
CWN    INN    0      200f
CWC    VCM    0      20f

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
VCK    CK0    0      pulse(0 {vdd} 620n 100p 100p {period/2-100p} {period})
XCKB   CK0    0      0      VCLOCK VCLOCK CLK sky130_fd_sc_hd__clkbuf_8
CWCK   CLK    0      80f

* ----------------------------------------------------------------------------
* Flash and its loads
* ----------------------------------------------------------------------------
XF     VFLASH 0 PD CLK INP INN VCM IREF IBC
+      T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 arcif_flash
CT1    T1     0      20f
CT2    T2     0      20f
CT3    T3     0      20f
CT4    T4     0      20f
CT5    T5     0      20f
CT6    T6     0      20f
CT7    T7     0      20f
CT8    T8     0      20f
CT9    T9     0      20f
CT10   T10    0      20f
CT11   T11    0      20f
CT12   T12    0      20f
CT13   T13    0      20f
CT14   T14    0      20f
CT15   T15    0      20f

* KLU and a looser trtol save a third of the CPU time and agree with 100 ps
* steps within 0.6 mV. Keep reltol at its default, because 3e-3 moved the outer
* threshold by 18 mV.
.option klu trtol=2 vntol=1e-5 abstol=1e-11

.control
set num_threads=1
save v(vflash) v(inp) v(inn) v(vcm) v(xf.r00) v(xf.r07) v(xf.r14) i(vfl) i(vcb)
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
save v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The clock starts 600 ns after power-down is released, once the ladder has
* settled at the slow corners too. The input is read 1 ns before each
* evaluating edge and every comparator 7 ns after it. A stop on "time = T"
* was now and then passed over, and the run fell through to its end (one or
* two samples in 30), so each stop is on "time > T", at the first step past
* T, and is checked: one that lands more than 1.5 ns late (a maximum step is
* 1 ns) garbles the record, which the post script rejects.
* Five steps of an 80 mV bracket leave 1.25 mV at most.
let period  = 16.129e-9
let edge0   = 620e-9
let cycle   = 4
let decided = 7e-9
compose design values (-0.3601) (-0.2765) (-0.2156) (-0.1649) (-0.1199) (-0.0784) (-0.0387) 0 0.0387 0.0784 0.1199 0.1649 0.2156 0.2765 0.3601
shell rm -f bisect.txt

* ----------------------------------------------------------------------------
* Input calibration
* ----------------------------------------------------------------------------
* The sinks set the input through the load resistors, whose value moves with
* corner and mismatch, so the input is measured at two sink settings first.
let when = edge0 + cycle*period - 1e-9
stop when time > $&when
tran 20p 2.4u 0 1n
let last = length(time) - 1
let reached = time[last]
if abs(reached - when) > 1.5e-9
  echo "the transient stopped at $&reached s, not near $&when s" >> bisect.txt
end
let zero = v(inp)[last] - v(inn)[last]
alter iinp dc = 100u
alter iinn dc = 200u
let cycle = cycle + 2
let when = edge0 + cycle*period - 1e-9
delete all
stop when time > $&when
resume
let last = length(time) - 1
let reached = time[last]
if abs(reached - when) > 1.5e-9
  echo "the transient stopped at $&reached s, not near $&when s" >> bisect.txt
end
let slope = (v(inp)[last] - v(inn)[last] - zero) / 100e-6
let scale = (v(xf.r14)[last] - v(xf.r00)[last]) / 0.36005

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
* Each bracket is centred on the design threshold scaled by the measured outer
* tap difference, so an error of the reference current alone does not push
* the outer bisections out of their brackets. The span is still measured by
* the comparators.
let cycle = cycle + 4
let first = edge0 + cycle*period
let k = 1
while k <= 15
  let target = scale*design[k-1]
  let low  = target - 0.04
  let high = target + 0.04
  let step = 1
  while step <= 5
    let probe = (low + high) / 2
    let sink  = (probe - zero) / slope
    let sinkp = 150e-6 - sink/2
    let sinkn = 150e-6 + sink/2
    alter iinp dc = $&sinkp
    alter iinn dc = $&sinkn

    let when = edge0 + cycle*period - 1e-9
    delete all
    stop when time > $&when
    resume
    let last = length(time) - 1
    let reached = time[last]
    if abs(reached - when) > 1.5e-9
      echo "the transient stopped at $&reached s, not near $&when s" >> bisect.txt
    end
    let input = 1000*(v(inp)[last] - v(inn)[last])

    let when = edge0 + cycle*period + decided
    delete all
    stop when time > $&when
    resume
    let last = length(time) - 1
    let reached = time[last]
    if abs(reached - when) > 1.5e-9
      echo "the transient stopped at $&reached s, not near $&when s" >> bisect.txt
    end
    set name = "$&k"
    let decision = v(t{$name})[last] gt 0.5*v(vflash)[0]
    echo "$&k $&step $&input $&decision" >> bisect.txt

    if decision
      let high = probe
    else
      let low = probe
    end
    let step  = step + 1
    let cycle = cycle + 1
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Power and ladder settling
* ----------------------------------------------------------------------------
* The ladder wakes with the clock still stopped, so its settling is read from
* a quiet record. The tail time constant is that of the outer taps and their
* servo together.
let when = edge0 + cycle*period
delete all
stop when time > $&when
resume
let stop = when
meas tran flash_current avg i(vfl) from=$&first to=$&stop
meas tran clock_current avg i(vcb) from=$&first to=$&stop
let flash_power_mw = -1000*v(vflash)[0]*flash_current
let clock_power_mw = -1000*v(vflash)[0]*clock_current

let span = v(xf.r14) - v(xf.r00)
let offset = v(xf.r07) - v(vcm)
meas tran span_quiet find span at=600n
meas tran offset_quiet find offset at=600n
let span_error = abs(span - span_quiet)
let coarse = 0.01*span_quiet
let fine   = 0.001*span_quiet
meas tran coarse_time when span_error=$&coarse fall=last from=20n to=600n
meas tran fine_time when span_error=$&fine fall=last from=20n to=600n
let ladder_span_mv   = 1000*span_quiet
let servo_offset_mv  = 1000*offset_quiet
let ladder_settle_ns = 1e9*(fine_time - 20.1e-9)
let tap_rc_ns        = 1e9*(fine_time - coarse_time)/ln(10)
print flash_power_mw clock_power_mw ladder_span_mv servo_offset_mv ladder_settle_ns tap_rc_ns
.endc
.end
