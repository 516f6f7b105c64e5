thresholds: bisection of the fifteen flash thresholds, driven by the VGA
* ============================================================================
* thresholds.sp  --  VGA-driven bisection of the flash thresholds
* ============================================================================

.param period = 16.129n
.param edge   = 150p
.param start  = 1200n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The flash and the clock buffer have VDDA sources of their own for their power.
VDD    VDDA   0      {vdd}
VFL    VFLASH 0      {vdd}
VCB    VCLOCK 0      {vdd}
VDG    VDDD   0      {vddd}

* ----------------------------------------------------------------------------
* Power-down and clock, gated and buffered as in arcif_core
* ----------------------------------------------------------------------------
VPS    PDS    0      pwl(0 {vddd} 20n {vddd} 20.1n 0)
RPD    PDS    PD     1k
VCK    CKS    0      pulse(0 {vddd} {start} {edge} {edge} {period/2-edge} {period})
RCK    CKS    CLK    50

XCKG   PD     CLK    0      0      VDDD   VDDD   CLKG   sky130_fd_sc_hd__and2b_1
XCKB   CLKG   0      0      VCLOCK VCLOCK CLKC          sky130_fd_sc_hd__clkbuf_16
XPDB   PD     0      0      VDDA   VDDA   PDA           sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* DC input through 50 Ohm a side at 0.8 V
* ----------------------------------------------------------------------------
* The control section sets the level of each probe on VSP and VSN. The
* first level sits near the lowest threshold at the nominal gain.
VIC    CM     0      0.8
VSP    SRCP   CM     dc -45.2m
VSN    CM     SRCN   dc -45.2m
RSP    SRCP   INP    50
RSN    SRCN   INN    50

* ----------------------------------------------------------------------------
* Gain code 6 and offset code 64 through VDDA-side buffers
* ----------------------------------------------------------------------------
VON    ON     0      {vddd}
XBS10  ON     0      0      VDDA   VDDA   S1_0   sky130_fd_sc_hd__buf_1
XBS11  ON     0      0      VDDA   VDDA   S1_1   sky130_fd_sc_hd__buf_1
XBS12  ON     0      0      VDDA   VDDA   S1_2   sky130_fd_sc_hd__buf_1
XBS13  ON     0      0      VDDA   VDDA   S1_3   sky130_fd_sc_hd__buf_1
XBS14  ON     0      0      VDDA   VDDA   S1_4   sky130_fd_sc_hd__buf_1
XBS15  ON     0      0      VDDA   VDDA   S1_5   sky130_fd_sc_hd__buf_1
XBS20  0      0      0      VDDA   VDDA   S2_0   sky130_fd_sc_hd__buf_1
XBS21  0      0      0      VDDA   VDDA   S2_1   sky130_fd_sc_hd__buf_1
XBS22  0      0      0      VDDA   VDDA   S2_2   sky130_fd_sc_hd__buf_1
XBS23  0      0      0      VDDA   VDDA   S2_3   sky130_fd_sc_hd__buf_1
XBS24  0      0      0      VDDA   VDDA   S2_4   sky130_fd_sc_hd__buf_1
XBS25  0      0      0      VDDA   VDDA   S2_5   sky130_fd_sc_hd__buf_1
XBD0   0      0      0      VDDA   VDDA   DAC0   sky130_fd_sc_hd__buf_1
XBD1   0      0      0      VDDA   VDDA   DAC1   sky130_fd_sc_hd__buf_1
XBD2   0      0      0      VDDA   VDDA   DAC2   sky130_fd_sc_hd__buf_1
XBD3   0      0      0      VDDA   VDDA   DAC3   sky130_fd_sc_hd__buf_1
XBD4   0      0      0      VDDA   VDDA   DAC4   sky130_fd_sc_hd__buf_1
XBD5   0      0      0      VDDA   VDDA   DAC5   sky130_fd_sc_hd__buf_1
XBD6   ON     0      0      VDDA   VDDA   DAC6   sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Bias, VGA and flash
* ----------------------------------------------------------------------------
XBIAS  VDDA 0 PDA IGM1 IGM2 IGM3 IREF arcif_bias
XVGA   VDDA 0 PDA INP INN OUTP OUTN VCM IGM1 IGM2 IGM3
+      S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S2_0 S2_1 S2_2 S2_3 S2_4 S2_5
+      DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6 arcif_vga
XF     VFLASH 0 PDA CLKC OUTP OUTN VCM IREF
+      T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 arcif_flash

* ----------------------------------------------------------------------------
* Wire loads of arcif_core
* ----------------------------------------------------------------------------
CWOP   OUTP   0      20f
CWON   OUTN   0      20f
CWCK   CLKC   0      20f
CWPD   PDA    0      30f
CWVC   VCM    0      20f
CWIR   IREF   0      20f
CWT1   T1     0      15f
CWT2   T2     0      15f
CWT3   T3     0      15f
CWT4   T4     0      15f
CWT5   T5     0      15f
CWT6   T6     0      15f
CWT7   T7     0      15f
CWT8   T8     0      15f
CWT9   T9     0      15f
CWT10  T10    0      15f
CWT11  T11    0      15f
CWT12  T12    0      15f
CWT13  T13    0      15f
CWT14  T14    0      15f
CWT15  T15    0      15f
CWS10  S1_0   0      10f
CWS11  S1_1   0      10f
CWS12  S1_2   0      10f
CWS13  S1_3   0      10f
CWS14  S1_4   0      10f
CWS15  S1_5   0      10f
CWS20  S2_0   0      10f
CWS21  S2_1   0      10f
CWS22  S2_2   0      10f
CWS23  S2_3   0      10f
CWS24  S2_4   0      10f
CWS25  S2_5   0      10f
CWD0   DAC0   0      10f
CWD1   DAC1   0      10f
CWD2   DAC2   0      10f
CWD3   DAC3   0      10f
CWD4   DAC4   0      10f
CWD5   DAC5   0      10f
CWD6   DAC6   0      10f

* In trials at tt with trtol at 2 or 4, threshold 15 came within 0.03 mV
* of a run with reltol=2e-4, trtol=1 and 0.2 ns steps. At the default of 7 it moved
* by 0.6 mV and a probe 1 mV past it decided the wrong way, and reltol=2e-3
* or trtol=20 flipped decisions 70 mV away. Steps over 1 ns bias the VGA
* output read before each edge by 0.1 to 0.2 mV.
.option klu trtol=3

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(vflash) v(vcm) v(xf.r00) v(xf.r07) v(xf.r14) i(vfl) i(vcb)
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
save v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

* ----------------------------------------------------------------------------
* Plan
* ----------------------------------------------------------------------------
* Comparators 1 and 15 are searched first, 40 mV each way about the tap
* difference, in seven steps. The others are then searched 21 mV each way
* about their design fraction of that span, in six steps, which covers every
* error that the 20 mV row passes. The order walks down from 15, so a move
* between comparators is one threshold spacing. Comparators 1, 8 and 15
* then get two probes 1 mV either side of the threshold, each against the
* decision before it, so that their outputs switch and show the decision
* time of both signs.
let period = 16.129e-9
let start  = 1200e-9
let early  = 100e-12
let jump   = 0.01
let across = 0.1
let limit  = 150
compose design values (-0.36012) (-0.27652) (-0.21557) (-0.16489) (-0.11993) (-0.07836) (-0.03873) 0 0.03873 0.07836 0.11993 0.16489 0.21557 0.27652 0.36012
compose order  values 1 15 14 13 12 11 10 9 8 7 6 5 4 3 2
compose steps  values 7 6 6 6 6 6 6 6 6 6 6 6 6 6 7
compose timed  values 1 0 0 0 0 0 0 1 0 0 0 0 0 0 1
shell rm -f bisect.txt

* ----------------------------------------------------------------------------
* Quiet start
* ----------------------------------------------------------------------------
* The ladder follows the VGA's VCM replica through the servo, and its span
* came within 0.03% of its final value at 0.88 us (tt) and 1.15 us
* (ss_cold) after power-down, so the clock starts at 1.2 us. Each stop
* aims 100 ps before a falling clock edge begins, a breakpoint that no step
* passes, so it lands at most 100 ps late; the post script voids the run
* if one does not.
let cycle = -1
let aim   = start + cycle*period + period/2 - early
stop when time > $&aim
tran 20p 4u 0 1n
let last    = length(time) - 1
let reached = time[last]
let vdd     = v(vflash)[0]
let quiet   = reached
let scale   = (v(xf.r14)[last] - v(xf.r00)[last]) / 0.36012
echo "0 0 0 0 0 0 $&aim $&reached 0 0" >> bisect.txt

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* The VGA is about 4% short of a 60 mV move at the next edge, and still
* moving while the comparator integrates, so only a decision away from the
* old level can be trusted on the first probe after a move; the other is
* probed again at the held level. The move from 1 to 15 gets two cycles.
* The clock keeps running throughout, because the kick sets the taps: in a
* trial with the pulses left out while settling, the first decision after
* each pause disagreed with the later ones by up to 0.6 mV. Within a
* comparator a level is aimed by interpolation between the bracket ends
* once both have been probed at a settled level, otherwise from the last
* probe at the large-signal gain. Every decision takes the level read at
* the edge, not the aimed one. A search past the cycle limit writes a line
* that the post script rejects.
let found   = vector(15)
let gain    = 3.98
let source  = -0.0904
let output  = v(outp)[last] - v(outn)[last]
let position = 0
while position < 15
  let k = order[position]
  set name = "$&k"
  if k = 1 or k = 15
    let centre = scale*design[k-1]
    let half   = 0.04
  else
    let centre = found[0] + (found[14] - found[0])*(design[k-1] - design[0])/(design[14] - design[0])
    let half   = 0.021
  end
  let low      = centre - half
  let high     = centre + half
  let haslow   = 0
  let hashigh  = 0
  let edgelow  = 1000*low
  let edgehigh = 1000*high
  let count    = steps[k-1]
  let final    = count
  if timed[k-1]
    let final = count + 2
  end

  * moves between comparators
  let step   = 1
  let again  = 0
  let moved  = abs(centre - output) gt jump
  let rising = centre gt output
  if abs(centre - output) > across
    let step  = -1
    let moved = 0
  end
  let basesrc  = source
  let baseout  = output
  let decision = 0

  while step <= final
    * level: bracket middle, or 1 mV past the threshold against the last decision
    if again = 0
      let target = (low + high)/2
      if step > count
        if decision
          let target = target - 0.001
        else
          let target = target + 0.001
        end
      end
      if haslow and hashigh
        let level = lowsrc + (target - low)*(highsrc - lowsrc)/(high - low)
      else
        let level = source + (target - output)/gain
      end
      let side = level/2
      alter vsp dc = $&side
      alter vsn dc = $&side
    end

    let cycle = cycle + 1
    let rise  = start + cycle*period
    let aim   = rise + period/2 - early
    delete all
    stop when time > $&aim
    resume
    let last     = length(time) - 1
    let reached  = time[last]
    let before   = time le (rise + 1e-12)
    let at       = floor(length(before)*mean(before) + 0.5) - 1
    let read     = v(outp)[at] - v(outn)[at]
    let readtime = time[at]
    let readmv   = 1000*read
    let decision = v(t{$name})[last] gt 0.5*vdd

    * the first probe after a move is repeated, level held, when it decided
    * towards the old level, since the VGA was still on its way
    let again   = 0
    let repeat  = 0
    let settled = 1
    if step = 1 and moved
      let repeat  = decision eq rising
      let again   = repeat
      let settled = 0
      let moved   = 0
    end
    if step = -1
      let again = 1
    end
    let code = step
    if step < 1 or repeat
      let code = 0
    end
    if step > count
      let code = count - step
    end
    echo "$&k $&code $&rise $&readtime $&readmv $&decision $&aim $&reached $&edgelow $&edgehigh" >> bisect.txt

    if abs(read - baseout) > 0.02 and abs(level - basesrc) > 1e-4
      let gain = (read - baseout)/(level - basesrc)
    end
    let source = level
    let output = read
    if code >= 1 and code <= count
      if decision
        let high    = read
        let highsrc = level
        let hashigh = settled
      else
        let low    = read
        let lowsrc = level
        let haslow = settled
      end
    end
    if repeat = 0
      let step = step + 1
    end
    if cycle > limit
      echo "the search ran past $&limit cycles" >> bisect.txt
      let step = final + 1
      let position = 15
    end
  end
  let found[k-1] = (low + high)/2
  let position = position + 1
end

* ----------------------------------------------------------------------------
* Power, servo and ladder settling
* ----------------------------------------------------------------------------
* Supply and servo figures are averaged over the whole cycles of the
* search. The ladder settles with the clock stopped, so its settling is
* read on the quiet start against the span just before the first edge; the
* tail time constant is that of the outer taps and their servo together.
let first = start
let stop  = start + cycle*period
meas tran flash_current avg i(vfl) from=$&first to=$&stop
meas tran clock_current avg i(vcb) from=$&first to=$&stop
let servo = v(xf.r07) - v(vcm)
let room  = v(vflash) - v(xf.r14)
meas tran servo_average avg servo from=$&first to=$&stop
meas tran room_average  avg room  from=$&first to=$&stop
let flash_power_mw   = -1000*vdd*flash_current
let clock_power_mw   = -1000*vdd*clock_current
let servo_offset_mv  = 1000*servo_average
let pass_headroom_mv = 1000*room_average

let span = v(xf.r14) - v(xf.r00)
meas tran span_quiet find span at=$&quiet
let span_error = abs(span - span_quiet)
let coarse = 0.01*span_quiet
let fine   = 0.001*span_quiet
meas tran coarse_time when span_error=$&coarse fall=last from=20n to=$&quiet
meas tran fine_time   when span_error=$&fine   fall=last from=20n to=$&quiet
let ladder_span_mv   = 1000*span_quiet
let ladder_settle_ns = 1e9*(fine_time - 20.05e-9)
let tap_rc_ns        = 1e9*(fine_time - coarse_time)/ln(10)
print flash_power_mw clock_power_mw servo_offset_mv pass_headroom_mv
print ladder_span_mv ladder_settle_ns tap_rc_ns

* ----------------------------------------------------------------------------
* Waveforms for the kick and the decision times
* ----------------------------------------------------------------------------
let diff  = v(outp) - v(outn)
let pin   = v(clk)
let out1  = v(t1)
let out8  = v(t8)
let out15 = v(t15)
set wr_vecnames
set wr_singlescale
wrdata thresholds.dat diff pin out1 out8 out15
.endc
.end
