# ARCIF design failures

Each entry is a failure met while designing, with its cause and the fix now in the design. Every
figure is from a schematic (transistor-level) simulation; entries 31 on name the bench and corner
that gave theirs.

## 1. Manual gain never applied when hold followed reset
The wake-up bench set manual code 6 and then switched to hold 300 ns after reset. The gain stayed at
code 0, because the 32-cycle blanking that follows reset froze the manual gain load as well as the loop.
The manual code is now taken whenever power-down is not flagged, and only the auto loop waits for
the end of blanking.

## 2. Slow beta-multiplier start-up
The core took 200 to 300 ns to start, because about 1 pF of output-mirror gates hung on its own PMOS
gate inside the positive-feedback loop. A separate 7.5 uA diode (XMNM, XMPO) now drives the output
mirrors, and the outputs settle in 93 to 105 ns.

## 3. No mirror headroom with standard PMOS
pfet_01v8 needed 1.2 to 1.3 V of source-gate voltage at 5 uA at ss_cold. Every bias mirror is now
pfet_01v8_lvt with L of 3 to 4 um.

## 4. Span amplifier slow and under-damped
With its input pair in weak inversion and a Miller capacitor that swings by about VDDA at wake-up,
I_REF settled in 240 to 340 ns with 25 to 43 degrees of phase margin. Source degeneration (more slew
for the same unity-gain frequency), a nulling resistor and smaller span mirrors fixed it.

## 5. Start-up path leakage
The lvt kick device and its charger leaked about 1 nA at ff_hot. The kick device is now standard Vt
and the charger's source sits behind the power-down switch; the leakage is at the pA level.

## 6. Start-up kick overshoot
A 2/0.5 um kick device overshot the bias outputs 5.8 times at ff_hot. A 1/1 um device gives about
twice the settled current for some 30 ns.

## 7. False slow drift in the bias bench
Trapezoidal integration left a drift of about 2% in the probe currents over microseconds while every
node voltage stood still, so startup_ns read 200 ns at ff_hot. The bias bench integrates with Gear.

## 8. Ramp ratios wrong under mismatch
Each supply-ramp instance was compared with a different instance, so mismatch read as a failed
start (0.85). Each ramp instance is now compared with its own restart from power-down.

## 9. Measurements lost on the 10 ms ramp
With a 2 us step the averaging windows held fewer than two points or ended at the stop time. Those
currents are now read at single instants.

## 10. Span spread under mismatch
Split tails with degeneration turned tail mismatch into about 8 mV of span-amplifier offset, 0.27 dB
sigma of span. A single tail, L = 4 um span mirrors and a larger core brought it to about 0.17 dB.

## 11. VGA bench over ten minutes a corner
Every point of the DC compression sweep fell back to gmin stepping, which ran through the 18 level
shifters each time. The off lvt gain switches and the 0.15 um DAC steering switches caused it. The
steering switches are now 0.5 um long, and compression is measured on a slow transient ramp
(55 s a corner).

## 12. Gain steps off by up to 0.8 dB with a tapped series string
The 150 to 450 Ohm segments of a tapped degeneration string were dominated by the resistor head
resistance, and some reached the minimum length. Each gain bit now switches in a whole parallel
branch between the sources, with the switch at the branch midpoint and every resistor long.

## 13. Native stage-1 pair in triode at ss_hot, code 0
Compression reached 5.4% at ss_hot, code 0, because the native pair entered triode with its gate at
0.98 V. The native width went from 200 to 150 um and the stage-1 load drop is held near 0.45 V
(4.3%). The compression row is still unmet; see signoff/pending.

## 14. VCM replica 29 mV off
The replica's mirror sat at a drain voltage of 1.36 V against 0.62 V on the stage-2 tails. Two lvt
diodes in series pushed the mirror into triode at ss_hot (+120 mV). One lvt diode (1.5/1 um) gives
at most 7.3 mV.

## 15. VGA bandwidth 42.8 MHz at ss_hot
The stage-1 pole sat at 94 MHz at tt, loaded by the stage-2 input and the native drain capacitance.
The stage-2 pair went from 80 to 48 um and the native pair from 200 to 150 um (47.3 MHz at ss_hot).

## 16. Offset DAC LSB 1.9 mV at ff_hot
DAC current times load resistance moves by -20% to +23% over the corners. The DAC unit device went
from 8 to 12.7 um long, giving 1.0 to 1.45 mV. The range is now 31.5 to 45.7 mV each way, short of
about 50 mV; see signoff/pending.

## 17. Stage-2 switches 21% of their branch at ss_hot
With the stage-2 sources at 0.42 V the first switches were too small. They are now under 4% of
their branch at every corner.

## 18. Thresholds 25 to 45% too wide with clocked tails
Clocked tails crashed the pair sources at each edge, and the input devices of comparators far from
threshold went hard on and into triode; at the outer threshold INP dipped 140 mV more than INN, and
outer bisections ended at their bracket edge. The tails now run continuously, the pair current is
steered to VDDA once integration ends, and a self-timed detector ends integration. The kick of a
far comparator fell from about 5 fC to 0.2 fC.

## 19. Tail switch under the current source collapsed the tail bias
A clock switch between the tail source and VSS kicked VBN down by 0.18 V at each edge. The clocked
tails were removed altogether (entry 18).

## 20. Ladder midpoint 120 mV below VCM
A standard-threshold PMOS pass device and diode needed more gate drive than the servo OTA could give.
Both are now low-threshold devices.

## 21. Ladder midpoint 20 to 50 mV off from the pass device's drain conductance
The servo OTA's tail now copies I_REF, the pass device is a x26 mirror and the OTA pair runs in weak
inversion. The residual is -16 to +8 mV over the corners.

## 22. Ladder current 13% high
A W = 40 um sink against a W = 4 um diode fell into different model bins. Every ratioed mirror of
the flash is now built of unit devices.

## 23. Span 2.3% high from sink drain modulation
The I_REF sink at L = 2 um moved with its drain voltage. L = 4 um units leave about 1%.

## 24. Servo dead at wake-up
VBN took 900 ns to charge 4.6 pF of tail gates from 5 uA, so the ladder was pulled to ground after
power-down. VBN now comes from a 20 uA diode behind a mirror, and the tails are smaller.

## 25. Wrong decisions and an apparent 9 mV hysteresis
Strong latch tails pulled X and Y down together and erased their difference. The latch tails are
now weak (1/2 um).

## 26. Comparator offset 5.5 to 6 mV
The latch devices reached the input through a gain of only about 4.5. A 2/0.5 um latch NMOS and
larger low-threshold PMOS devices and detectors brought the offset to about 3.35 mV rms over five
samples.

## 27. Outer thresholds 2% beyond the ladder
The pair drains dipped at the hand-over from integration to steering. 20 fF on each drain leaves
about 1%.

## 28. Bisections off their brackets under mismatch
With the provisional bias, mismatch moved the span by up to 10%, and two of five samples left their
brackets. The brackets now scale with the measured outer tap difference.

## 29. Simulator accuracy of the threshold bench
reltol = 3e-3 moved the outer threshold by 18 mV, and 1 ns steps at the default trtol by 2 mV. The
bench keeps the default reltol, uses KLU and trtol = 2, within 0.6 mV of 100 ps steps.

## 30. First bisection target at -1.25 V
ngspice's compose read "-0.3601 -0.2765" as a subtraction. Negative values are now written in
parentheses.

## 31. Every whole-channel bench void in CI
The macro top drove a 7-bit offset DAC into a VGA that still had six DAC inputs, so ngspice
rejected the instance at every corner. The VGA now has the seventh bit (64 units) and the VGA
bench drives it.

## 32. Offset DAC range 29 mV at ss_cold
Six bits of 0.07 uA gave 35 mV each way at tt and 29 mV at ss_cold (vga_ac), against 45 mV. The
seventh bit doubles the range (71 mV at tt, 58.5 mV at ss_cold, vga_ac) at the same step.

## 33. Channel at typical 87.5% exact
The channel bench at tt gave 87.5%. The large-signal gain at code 6 was about 0.3 dB low: the array's outer thresholds sat 1.4% beyond
their taps, and the VGA compresses by about 2% at the outer thresholds. A scan of the recorded
codes against the ideal quantizer at other gains put the best agreement 0.3 dB below nominal. The
ladder segments are now 1.4% shorter (threshold span +0.01 dB at tt), the stage-2 loads set the
gain 0.35 dB above the degeneration ratio, and the last stage-1 arm adds 0.1 dB at code 6: 95.3%
(channel, tt). The gain offsets compensate the compression; they do not cure it (row
vga_compression, still open).

## 34. Threshold run void at ss_cold
In the thresholds bench at ss_cold the ladder settled to 0.1% only 511 ns after power-down was released, after the clock had started
at 420 ns, so the settling measure found nothing and voided the run. The clock now starts at 620 ns.

## 35. Code-12 window 12 codes off
The large-tone bench ran code 0 and then code 12 as two transients with `reset` between them. The
AGC in d_cosim did not restart with the analog circuit, and the second run's codes sat about 4 codes
low (channel_ends, tt); run alone, code 12 was within one code. The bench is now one transient in which GSET and the
tone step from code 0 to code 12, with two compared windows.

## 36. Two of 30 threshold samples void
In samples 10 and 20 the stop 10 ps before a clock edge, where each bisection read its input, was
missed after the first probe; the transient then ran to its end and every later probe read the same
input, so the bisections ended at their brackets. The input is now read 1 ns before the edge, and
every stop is checked: one that lands more than 1.5 ns from its time writes a line that the post
script rejects. Both samples then gave 7.1 and 12.2 mV.

## 37. Code-12 gain 23.17 dB at ss_hot
The gain at code 12 spread 0.87 dB over the corners (ff_hot highest, ss_hot lowest) and sat low at
tt, so ss_hot fell under 23.5 dB. Codes 10 to 12 are now raised by 0.12 dB a step (shorter arms and
wider switches in stage 2): 23.55 to 24.42 dB over the corners, step error at most 0.09 dB (vga_ac at
the four corners).

## 38. CI over 30 minutes on 8 cores
.ci/run took 1912 s on 8 cores: 230 core-minutes of simulation, 56% of them in the 30-sample
threshold run, and the four large-tone runs started last, so for the final five minutes half the
cores stood idle. The bisection now takes five steps a comparator (1.25 mV at most, against a
20 mV row), and the large-tone rows come first among the project rows so their runs start earlier.
Neither brought CI under 30 minutes (1913 and 1931 s); the time stays open in signoff/pending.

## 39. Threshold sample void again after the stops moved
With reads 1 ns before the edge, sample 20 lost a stop on "time = T" later in its run; the check of
failure 36 caught it and voided the run instead of reporting a wrong threshold. Stops are now on
"time > T", which stops at the first step past T; samples 15 and 20 then gave 13.47 and 12.26 mV,
as before.

## 40. Integration ran past the cascodes' saturation
The detectors (low-threshold PMOS, 2/0.7 um) fired only after X and Y had fallen 0.71 V at tt and
0.85 V at ss_cold, while the cascodes over the pair drains leave saturation after 0.72 and 0.80 V
(one comparator at the outer threshold, VGA output resistance and common mode of each corner). The
pair drains then sagged 0.12 V inside the decision window, which is the kickback of review R26.
Detectors of 4/0.35 um now fire after 0.42 V at tt and 0.63 V at ss_cold, leaving the cascodes at
least 0.17 V.

## 41. Pair drains dipped at the hand-over
EN fell one gate before ENB rose, so for that gap the pair current had no path and discharged DX
and DY by about 0.1 V at every corner. ENB now comes first in a three-inverter chain and EN falls
one gate later, and the dip is 0.03 V.

## 42. Offset of 4.7 mV with the shorter integration
With 0.42 V of integration at tt the latch devices, which sat on X and Y and were pulled down by
two 1/2 um sinks, gave a 4.7 mV sigma over 16 samples (one comparator, tt). The held X and Y now
drive the gates of a StrongARM latch, whose own tail starts with ENB. A 16-sample run agreed with a
sum of each device's threshold shift times its sensitivity, which then guided the sizing.

## 43. Minimum cross-coupled devices dominated the offset
The kit scales the threshold mismatch of nfet_01v8 by a geometry factor, 2.4 for a 1/0.15 um
device, so the cross-coupled NMOS pair alone gave 1.5 mV of the 3.2 mV sigma. They are 4/0.5 um now.

## 44. VGA bandwidth 39.5 MHz at ss_hot
Input devices of 20/1 um brought the array's input capacitance up by about 0.35 pF a side and the
code-12 bandwidth from 61.4 to 39.5 MHz at ss_hot (vga_ac). At 12/1 um it is 52.0 MHz, and the
offset is held by larger latch devices instead.

## 45. Comparator tails 30% low at ss_cold
The tails copied the constant-gm current, which falls 30% at ss_cold and stretched the integration
there. They copy IREF now, which moves about 15% over the corners, and a 1 mV decision at ss_cold
came 0.25 ns earlier (one comparator).

## 46. Looser simulator tolerance broke the channel
With reltol = 2e-3 the whole-channel bench at tt ran 11% faster but gave 8.6% exact codes against
97.7% at the default, although one comparator alone decided correctly at that tolerance. The
whole-channel decks keep the default reltol.

## 47. Wrong codes at ff_hot in the array
At ff_hot the large-tone windows of channel_ends showed code errors up to 12 (code 12 or 13 where
the ideal was 1). In the array the clock buffer's edge is slow, and the detectors' DET was released
halfway up it while X and Y were still held by their reset devices, about 0.1 V below VDDA. The
low-threshold detectors fire at that fall at ff_hot, so the latch started on half-reset nodes and
decided either way. The detectors now draw from CLK instead of VDDA, so they cannot conduct before
the edge is complete, and the same run (first 180 ns of channel_ends at ff_hot) decided every
comparator as the ideal quantizer.

## 48. Steps across a decision at ff_hot
With the detectors on CLK, channel_ends at ff_hot still gave code errors of 3 and 5 in single
cycles, three comparators at once deciding high with X above Y. The simulator had taken 0.3 ns
steps straight across the hand-over and the latch's regeneration, with trtol at 7. At 3 the steps
stay near 40 ps through the decision, every code error of the run is within one code and all 16
codes appear, for about 30% more CPU. The whole-channel decks use trtol 3, as the threshold bench
already did.

## 49. Drawn comparator not symmetric
The first drawn unit coupled X to CLKB by 0.82 fF and Y not at all, X to CLK by 1.26 fF against
0.94 fF for Y, and X to N by 2.24 fF against 1.48 fF for Y to P. At about 16 mV per fF of X-Y
difference to the clock, every extracted threshold moved by about -7 mV at tt. Every row of the unit
is now built from one half and its mirror image, and the worst pair difference over the 15 units is
0.036 fF (extracted couplings).

## 50. Mirrored rows broke spacing rules
The kit's transistor cells with a gate contact at one end are centred on their outline and not on
their diffusion, so the mirrored rows put strip vias 0.155 to 0.18 um off and into the gate pads,
and a standard and a low-threshold device shared diffusion. The script now measures each cell's
diffusion centre, and the two devices are separate stacks 0.3 um apart.

## 51. Extracted array decided late and kicked the VGA
On the first symmetric extraction the 1 mV decision took 6.5 ns at tt against 3.0 ns on the
schematic, the kick at the VGA output grew from 7 to 36 mV, and at ss_cold the decision-time
probes had not decided by the capture edge (thresholds bench). The wiring had added 13 fF between
EN and ENB, 22 fF on DET and 11 fF on X and Y, and the clock spine carried 379 fF where 80 fF had
been assumed, so the clock sagged to 1.57 V while the detectors, which draw from it, were firing.
Each part was taken out of the extracted netlist in turn (tt, 5 cycles) to rank them. The EN and
ENB tracks are now shielded from each other (1.0 fF), DET's devices sit at the unit's centre
(7.5 fF), the 8 fF capacitors on X and Y are gone, the clock buffer is a clkbuf_16 and the clock
runs on a met5 strip. At tt the 1 mV decision came back to 5.5 ns with the EN and clock changes.
At ss_cold the clock still sags to 1.52 V while the detectors fire, X falls to about 0.75 V,
level with DX, before DET trips, and the latch, whose input gates are then held near 0.6 V,
had not decided by the capture edge (extracted, 5 cycles). This stays open. In a trial outside
the project, the detectors' sources were moved from CLK to VDDA by an edit of the extracted
netlist (thresholds deck at its first level, 6 cycles). At ss_cold, comparator 1 tripped at
2.06 ns with X at 0.84 V and decided at 5.49 ns, against 2.45 ns, 0.76 V and 7.53 ns unchanged.
The clock sagged to 1.59 V instead of 1.51 V. At ff_hot, comparator 1 decided the same way as
before, at 1.90 ns against 2.39 ns. With the same edit, channel_ends was run at ff_hot, the case
of failure 47 (detectors at VDDA firing during a slow clock edge), and at ss_cold (plain ngspice on
the signoff run folders, charge tolerance 3e-14). Every code error stayed within one code and the
sweep showed all 16 codes. The exact shares at codes 0 and 12 were 96.9% and 89.1% at ff_hot
(95.3% and 92.2% unchanged) and 76.6% and 60.9% at ss_cold (71.9% and 59.4%). Neither the
schematic nor the layout is changed yet.

## 52. Active power over its row on the extracted array
The channel at tt drew 1.93 mW on the schematic and 2.80 mW once every deck simulated the drawn
array (channel, CI run on 7eb1fa5), over the 2.4 mW row. Switching the extracted clock spine and
enable lines at 62 MHz explains about 0.3 mW of the rise. The rest has not been separated, and the
row stays open.

## 53. A threshold search that flipped near its threshold
In mismatch sample 14 at tt, comparator 15 decided 1 at 366.45 and 366.97 mV and 0 at 367.17 mV,
so the bisection was not monotonic and the sample gave no thresholds. In eight other samples a
decision-time probe read 0.3 to 3.4 mV from its threshold instead of 1 mV, and the post script
discarded the whole sample. It now keeps the thresholds of such a run and reports no decision
time. The flip in sample 14 is not mended.

## 54. CI over the time it is given
The clean-clone CI run of 2b1f988 did not finish within 7200 s: signoff/arcif.toml alone took
6484 s of wall time and 49800 s of simulation CPU, and signoff/arcif_flash.toml was still running.
On the extracted array a clock cycle of the whole channel took 110 accepted time points, about 4
Newton iterations each, and the load of about 1,100 device models took three quarters of the CPU
(10-cycle trial at tt). The charge tolerance of the whole-channel and threshold decks is now 3e-14 C
(default 1e-14), which takes 78 time points a cycle. Against the default, a threshold run at tt
moved thresholds by up to 0.84 mV and the kick by 1 mV, for 31% less CPU. Device bypass and 1e-13 C
were tried and left out (thresholds moved by 2.3 mV, the kick read 14.6 mV against 19.1 mV).
The cost showed in the 30-sample threshold run of the CI run of bdb2250: three samples (8, 12, 14)
decided differently at levels within a millivolt of each other near a threshold, so their searches
were not monotonic, against one sample (14) at the default tolerance. The spread of the centre
threshold over the samples that gave one stayed at 3.74 mV. This is not mended: the tolerance can
return to its default once a clock cycle of the array costs less.

## 55. Extracted kit cells in a bench of the array alone
The first array-alone threshold deck drove the clock through sky130_fd_sc_hd__and2b_1 and
clkbuf_16, which signoff supplies extracted in signoff/arcif_flash.toml. Its first time step did
not converge (31 Newton iterations a point, then a time step too small), while the same deck with
those cells as resistors converged at once (2 ns trials at tt). The deck now drives CLK from the
buffer's output stage drawn from the kit's devices, sixteen 1 um PMOS and 0.42 um NMOS fingers,
so that the clock still sags under the array as in the macro. The cause in the extracted cells
was not found.

## 56. AGC auto loop off its level on band-limited input
The auto loop of rtl/arcif_agc.sv misses the agc_rms row on band-limited input. A run of the RTL,
unchanged, in Icarus inside a real-number channel at tt (the gain of every code and the DAC steps
from transistor runs of the VGA, the thresholds at their design fractions of the ladder span), on
band-limited Gaussian noise 4 MHz wide at 6.098 MHz with 20 dB steps up and down, missed the 1.5 dB
row in some cases, and at levels that lie on a code it held the gain in use a whole 2 dB step off
for whole 2048-sample blocks. That bench is not in the project and no bench of the project runs the
auto loop on band-limited input, so the row has no figure here. Cause: tracking steps one code
whenever the outer-hit count (codes 0, 1, 14 and 15) of a fixed 2048-sample window leaves 103 to
166, and the hits of a 4 MHz wide input at 62 MHz are correlated, so that count scatters far more
than for independent samples. The re-entry rules (more than 30 outer hits over two 64-sample
windows, or 768 samples without one) fire on noise at a steady level, and the 128-sample
acquisition window holds few independent samples, so acquisition can end codes off and hand over to
tracking, which returns one code per window. Review R3 asks for tracking on counts since the last
step with a sequential rule. Not mended: the rules are to be set on band-limited records in the
model (signoff/pending, arcif:spec:agc_rms).
