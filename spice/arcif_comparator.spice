* ============================================================================
* arcif_comparator.spice  --  four-input StrongARM with SR latch
* ============================================================================

.subckt arcif_comparator VDDA VSS CLK INP INN REFP REFN VBN OUT

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* Each pair puts a signal gate against the reference gate of the same sign,
* so at its threshold a pair sees only the common-mode difference between
* signal and ladder, and a tail mismatch does not move the threshold.
* The tails run continuously: a tail switched by the clock swings the pair
* sources at every edge and kicks the signal lines in proportion to the code.
XTA  SA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=3  $ 7.5 uA, three VBN units
XTB  SB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=3  $ 7.5 uA, three VBN units

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
XA1  DX   INP  SA   VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 8 um2 for offset, weak inversion
XA2  DY   REFP SA   VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 8 um2 for offset, weak inversion
XB1  DX   REFN SB   VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 8 um2 for offset, weak inversion
XB2  DY   INN  SB   VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 8 um2 for offset, weak inversion

* ----------------------------------------------------------------------------
* Isolation
* ----------------------------------------------------------------------------
* The pair current integrates on X and Y only while EN is high. After that it
* is steered straight to VDDA at the same drain voltage, so the input devices
* never change state and the regenerating latch never reaches their gates.
* Low-threshold cascodes keep the drains high enough for the pairs to stay in
* saturation at the top of the input range.
XIX  X    EN   DX   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58        $ cascode while integrating
XIY  Y    EN   DY   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58        $ cascode while integrating
XVX  VDDA ENB  DX   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58        $ same drain voltage as XIX
XVY  VDDA ENB  DY   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58        $ same drain voltage as XIY
XCX  X    VSS  sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                       $ 9 fF, integration lasts 0.5 ns
XCY  Y    VSS  sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                       $ 9 fF, integration lasts 0.5 ns
XCDX DX   VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                       $ 20 fF, halves the drain dip at the hand-over
XCDY DY   VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                       $ 20 fF, halves the drain dip at the hand-over

* ----------------------------------------------------------------------------
* Integration end
* ----------------------------------------------------------------------------
* DET is precharged low in reset and pulled high once X or Y has fallen by a
* PMOS threshold, so the integrated swing tracks the corner. The precharge
* device must overpower the detector while X and Y are still low at the start
* of reset, otherwise the latch tails hold them down.
XCKN CLKB CLK  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum
XCKP CLKB CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ minimum, balanced edges
XDR  DET  CLKB VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58        $ overpowers both detectors
XDX  DET  X    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.7  ad=0.58 as=0.58 pd=4.58  ps=4.58        $ trips before the cascode leaves saturation
XDY  DET  Y    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.7  ad=0.58 as=0.58 pd=4.58  ps=4.58        $ trips before the cascode leaves saturation
XENN EN   DET  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        $ low trip point, early isolation
XENP EN   DET  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ low trip point, early isolation
XEBN ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ drives four gates
XEBP ENB  EN   VDDA VDDA sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26  ps=3.26        $ drives four gates

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
XNX  P    N    X    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58        $ 1 um2, 1.3 mV at the input
XNY  N    P    Y    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58        $ 1 um2, 1.3 mV at the input
XPX  P    N    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.7  ad=0.58 as=0.58 pd=4.58  ps=4.58        $ low threshold for 1.62 V, 1.4 um2
XPY  N    P    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.7  ad=0.58 as=0.58 pd=4.58  ps=4.58        $ low threshold for 1.62 V, 1.4 um2
XLX  X    ENB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58        $ weak, keeps X apart from Y while P and N split
XLY  Y    ENB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58        $ weak, keeps X apart from Y while P and N split

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
XRP  P    CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum, 8 ns to reset
XRN  N    CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum, 8 ns to reset
XRX  X    CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        $ carries a tail in reset, 50 mV drop
XRY  Y    CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        $ carries a tail in reset, 50 mV drop

* ----------------------------------------------------------------------------
* Isolation inverters
* ----------------------------------------------------------------------------
* A NAND latch loads P and N by its state, so two inverters stand between.
XIP1 P1   P    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum load on P
XJP1 P1   P    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum load on P
XIN1 N1   N    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum load on N
XJN1 N1   N    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum load on N
XIP2 SETB P1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum
XJP2 SETB P1   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ minimum, balanced edges
XIN2 RSTB N1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum
XJN2 RSTB N1   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ minimum, balanced edges

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
XQN1 Q    SETB QS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ stacked pair, minimum x2
XQN2 QS   QB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ stacked pair, minimum x2
XQP1 Q    SETB VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum
XQP2 Q    QB   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum
XBN1 QB   RSTB BS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ stacked pair, minimum x2
XBN2 BS   Q    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ stacked pair, minimum x2
XBP1 QB   RSTB VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum
XBP2 QB   Q    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
XON  OUT  QB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ drives about 35 fF
XOP  OUT  QB   VDDA VDDA sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26  ps=3.26        $ drives about 35 fF
.ends arcif_comparator
