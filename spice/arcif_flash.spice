* ============================================================================
* arcif_flash.spice  --  fifteen comparators on a Lloyd-Max ladder
* ============================================================================

.subckt arcif_flash VDDA VSS PD CLK INP INN VCM IREF
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XPDN PDB  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42         $ minimum
XPDP PDB  PD   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42         $ minimum
XOFR IREF PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42         $ holds sink and servo off
XOFV VBN  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42         $ holds every tail off
XOFP PB   PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42         $ holds the tail mirror off
XOFG GATE PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42         $ holds the pass device off

* The ladder is parked at VDDA while the sink is off, so it draws nothing and
* wakes by discharging through the sink, which is faster than charging it
* through the servo.
XPRE R14  PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58         $ parks 30 pF during power-down

* ----------------------------------------------------------------------------
* Span sink
* ----------------------------------------------------------------------------
XRD  IREF IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16 as=1.16 pd=8.58  ps=8.58         $ 10 uA diode at 0.83 V
XSNK R00  IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=10   $ x10, long against drain modulation

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------
* Every segment is 5.73 um wide with the same head, about 59 Ohm at one end
* and 14 to 31% of a segment. A 12.5% shift of the head against the body,
* the head's own corner spread, moves the thresholds by up to 2.3 mV against
* the outer span (worked from the segment values below). Each is
* 1.4% below its Lloyd-Max value for 360.1 mV at 100 uA, because the array's
* thresholds sit 1.4% beyond their taps (tt, thresholds bench).
XL01 R01  R00  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.980   $ 412.0 Ohm
XL02 R02  R01  VSS  sky130_fd_pr__res_high_po w=5.73 l=4.010   $ 300.2 Ohm
XL03 R03  R02  VSS  sky130_fd_pr__res_high_po w=5.73 l=3.125   $ 250.0 Ohm
XL04 R04  R03  VSS  sky130_fd_pr__res_high_po w=5.73 l=2.630   $ 221.9 Ohm
XL05 R05  R04  VSS  sky130_fd_pr__res_high_po w=5.73 l=2.325   $ 204.6 Ohm
XL06 R06  R05  VSS  sky130_fd_pr__res_high_po w=5.73 l=2.170   $ 195.8 Ohm
XL07 R07  R06  VSS  sky130_fd_pr__res_high_po w=5.73 l=2.080   $ 190.7 Ohm
XL08 R08  R07  VSS  sky130_fd_pr__res_high_po w=5.73 l=2.080   $ 190.7 Ohm
XL09 R09  R08  VSS  sky130_fd_pr__res_high_po w=5.73 l=2.170   $ 195.8 Ohm
XL10 R10  R09  VSS  sky130_fd_pr__res_high_po w=5.73 l=2.325   $ 204.6 Ohm
XL11 R11  R10  VSS  sky130_fd_pr__res_high_po w=5.73 l=2.630   $ 221.9 Ohm
XL12 R12  R11  VSS  sky130_fd_pr__res_high_po w=5.73 l=3.125   $ 250.0 Ohm
XL13 R13  R12  VSS  sky130_fd_pr__res_high_po w=5.73 l=4.010   $ 300.2 Ohm
XL14 R14  R13  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.980   $ 412.0 Ohm

* ----------------------------------------------------------------------------
* Tap decoupling
* ----------------------------------------------------------------------------
* Each tap holds two 22.22 um units, 2.009 pF in all, because the MIM
* generator draws no side longer than 30 um.
XC00A R00  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF, half of a 4 ns tap on 1.8 kOhm
XC00B R00  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC01A R01  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC01B R01  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC02A R02  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC02B R02  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC03A R03  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC03B R03  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC04A R04  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC04B R04  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC05A R05  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC05B R05  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC06A R06  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC06B R06  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC07A R07  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC07B R07  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC08A R08  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC08B R08  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC09A R09  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC09B R09  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC10A R10  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC10B R10  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC11A R11  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC11B R11  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC12A R12  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC12B R12  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC13A R13  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC13B R13  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC14A R14  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF
XC14B R14  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22   $ 1 pF

* ----------------------------------------------------------------------------
* Midpoint servo
* ----------------------------------------------------------------------------
* The VCM side of the pair is mirrored into the ladder top, so the ladder
* capacitance is the only integrator in the loop and no compensation is
* needed. The price of that low-gain pair is a midpoint offset that follows
* the pass device's mirror ratio: +4 mV at tt, -23 mV at ss_cold, where the
* pass device has 156 mV of headroom, and +24 mV at ff_hot (operating point,
* VGA at code 6). The four-input comparators compare the signal with the
* ladder pair by pair, so a common-mode difference of that size does not
* move their thresholds (thresholds bench). The pass device is
* low-threshold, because the pair cannot pull its gate far enough below VDDA
* for a standard PMOS at ss_cold.
XOT  OTS  IREF VSS  VSS  sky130_fd_pr__nfet_01v8     w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58         $ 10 uA, copy of IREF
XOM  OTM  R07  OTS  VSS  sky130_fd_pr__nfet_01v8     w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58        $ weak inversion, low offset
XOC  GATE VCM  OTS  VSS  sky130_fd_pr__nfet_01v8     w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58        $ weak inversion, low offset
XOLM OTM  OTM  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ matches the mirror diode
XOLC GATE GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ mirror diode, 5 uA
XPAS R14  GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=26   $ x26, balances the pair at tt

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
* The comparator tails copy IREF, which moves about 15% over the corners,
* not the constant-gm current, which falls 30% at ss_cold and would stretch
* the integration there. The thirty tail gates hold about 0.8 pF, so VBN
* gets its own 20 uA diode behind a mirror.
XBM  PB   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16 as=1.16 pd=8.58  ps=8.58         $ 10 uA, copy of the span diode
XBP  PB   PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58         $ 10 uA diode
XBQ  VBN  PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2    $ x2, 20 uA
XBV  VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=8    $ 20 uA, eight tail units

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
* Comparator k takes REFP from tap k-1 and REFN from tap 15-k.
XK01 VDDA VSS CLK INP INN R00 R14 VBN T1  arcif_comparator
XK02 VDDA VSS CLK INP INN R01 R13 VBN T2  arcif_comparator
XK03 VDDA VSS CLK INP INN R02 R12 VBN T3  arcif_comparator
XK04 VDDA VSS CLK INP INN R03 R11 VBN T4  arcif_comparator
XK05 VDDA VSS CLK INP INN R04 R10 VBN T5  arcif_comparator
XK06 VDDA VSS CLK INP INN R05 R09 VBN T6  arcif_comparator
XK07 VDDA VSS CLK INP INN R06 R08 VBN T7  arcif_comparator
XK08 VDDA VSS CLK INP INN R07 R07 VBN T8  arcif_comparator
XK09 VDDA VSS CLK INP INN R08 R06 VBN T9  arcif_comparator
XK10 VDDA VSS CLK INP INN R09 R05 VBN T10 arcif_comparator
XK11 VDDA VSS CLK INP INN R10 R04 VBN T11 arcif_comparator
XK12 VDDA VSS CLK INP INN R11 R03 VBN T12 arcif_comparator
XK13 VDDA VSS CLK INP INN R12 R02 VBN T13 arcif_comparator
XK14 VDDA VSS CLK INP INN R13 R01 VBN T14 arcif_comparator
XK15 VDDA VSS CLK INP INN R14 R00 VBN T15 arcif_comparator
.ends arcif_flash
