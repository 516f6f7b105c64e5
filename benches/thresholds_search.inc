* ============================================================================
* thresholds_search.inc  --  bisection of the flash thresholds
* ============================================================================
* The control section of thresholds.sp (array driven by arcif_vga) and
* flash_thresholds.sp (array alone). The deck that includes it names its
* sources VSP and VSN, its supplies VFL and VCB, the array XF, and gives
* gain0 (output over source, volts a volt) and source0 (the source level
* of its first probe) as .csparam.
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
* The ladder follows VCM through the servo, and its span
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
* moving while the comparator integrates (the array's own source
* resistance in flash_thresholds.sp settles within the cycle), so only a decision away from the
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
let gain    = gain0
let source  = source0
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
