* ============================================================================
* arcif_comparator.spice  --  four-input integrating comparator
* ============================================================================

.subckt arcif_comparator VDDA VSS CLK INP INN REFP REFN VBN OUT

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* Each pair puts a signal gate against the reference gate of the same sign,
* so at its threshold a pair sees only the common-mode difference between
* signal and ladder, and a tail mismatch does not move the threshold. The
* tails run continuously: the pair current is steered, never switched.
XTA  SA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=3  $ 7.5 uA, three VBN units
XTB  SB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=3  $ 7.5 uA, three VBN units

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
XA1  DX   INP  SA   VSS  sky130_fd_pr__nfet_01v8     w=12   l=1    ad=3.48 as=3.48 pd=24.58 ps=24.58       $ 12 um2, 1 mV sigma, weak inversion
XA2  DY   REFP SA   VSS  sky130_fd_pr__nfet_01v8     w=12   l=1    ad=3.48 as=3.48 pd=24.58 ps=24.58       $ 12 um2, 1 mV sigma, weak inversion
XB1  DX   REFN SB   VSS  sky130_fd_pr__nfet_01v8     w=12   l=1    ad=3.48 as=3.48 pd=24.58 ps=24.58       $ 12 um2, 1 mV sigma, weak inversion
XB2  DY   INN  SB   VSS  sky130_fd_pr__nfet_01v8     w=12   l=1    ad=3.48 as=3.48 pd=24.58 ps=24.58       $ 12 um2, 1 mV sigma, weak inversion

* ----------------------------------------------------------------------------
* Integration and steering
* ----------------------------------------------------------------------------
* The pair current integrates on X and Y while EN is high and is steered to
* VDDA through XVX and XVY once the detector has fired. X and Y carry no
* capacitor of their own: the detector and latch gates and about 8 fF of
* wiring hold them, and an 8 fF capacitor on each delayed the end of
* integration by 0.6 ns at tt in the extracted array. ENB rises one gate
* delay before EN falls, so DX and DY always have a path and the pair drains
* hold their voltage across the hand-over.
XIX  X    EN   DX   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58        $ cascode while integrating
XIY  Y    EN   DY   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58        $ cascode while integrating
XVX  VDDA ENB  DX   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58        $ same drain voltage as XIX
XVY  VDDA ENB  DY   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58        $ same drain voltage as XIY
XCDX DX   VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                       $ 18 fF, holds DX through the hand-over
XCDY DY   VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                       $ 18 fF, holds DY through the hand-over

* ----------------------------------------------------------------------------
* Integration end
* ----------------------------------------------------------------------------
* DET is cleared in reset and pulled up once X or Y has fallen by about a
* low-threshold PMOS threshold. On the schematic the 0.35 um detectors fire
* after 0.43 V of fall at tt, 0.63 V at ss_cold and 0.25 V at ff_hot, while
* the cascodes need 0.8 V at ss_cold before they leave saturation. On the
* extracted array at ss_cold the clock they draw from sags to 1.52 V and X
* falls to about 0.75 V, level with DX, before DET trips (thresholds bench,
* 5 cycles), so the cascodes do leave saturation there. The detectors draw
* from CLK, not VDDA: DET is released halfway up the clock edge while X is
* still held by its reset device, and at ff_hot in the array the detectors
* fired in that gap and the latch decided on a half-reset X and Y. XKD is a
* 0.5 uA keeper, so DET never floats while the clearing device is off.
XCKN CLKB CLK  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum
XCKP CLKB CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ minimum, balanced edges
XDR  DET  CLKB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum, little clock coupling into DET
XKD  DET  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.12 as=0.12 pd=1.42  ps=1.42        $ keeper, a fifth of a VBN unit
XDX  DET  X    CLK  VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58        $ short, so it fires before the cascode limit
XDY  DET  Y    CLK  VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58        $ short, so it fires before the cascode limit
XE1N DETB DET  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        $ low trip point
XE1P DETB DET  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ low trip point
XE2N ENB  DETB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ high trip point, early ENB
XE2P ENB  DETB VDDA VDDA sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26  ps=3.26        $ high trip point, early ENB
XE3N EN   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ drives two cascodes
XE3P EN   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26  ps=3.26        $ drives two cascodes

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* A StrongARM latch compares the held X and Y once ENB rises. Its inputs are
* low-threshold because X and Y sit near 0.75 V at ss_cold after the tail
* edge couples them down.
XMT  LT   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58        $ latch tail
XMLX QN   X    LT   VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58       $ 2.5 um2, largest term of the offset
XMLY QP   Y    LT   VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58       $ 2.5 um2, largest term of the offset
XNX  P    N    QP   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58        $ 2 um2, a minimum device gave 20 mV sigma
XNY  N    P    QN   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58        $ 2 um2, a minimum device gave 20 mV sigma
XPX  P    N    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58        $ low threshold, small common-mode dip
XPY  N    P    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58        $ low threshold, small common-mode dip

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* QP and QN are reset too. Left to charge through XNX and XNY, they start a
* threshold apart whenever those two differ, and the offset grew by a third.
XRP  P    CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        $ holds P near VDDA as P rises
XRN  N    CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        $ holds N near VDDA as P rises
XRQP QP   CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum
XRQN QN   CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum
XRX  X    CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        $ carries a tail in reset, 50 mV drop
XRY  Y    CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        $ carries a tail in reset, 50 mV drop

* ----------------------------------------------------------------------------
* Isolation inverters
* ----------------------------------------------------------------------------
* A hold latch wired to P and N loads them by its state, so inverters stand
* between. Their low trip point ignores the common-mode dip of P and N.
XIP1 P1   P    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ low trip point
XJP1 P1   P    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ low trip point
XIN1 N1   N    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ low trip point
XJN1 N1   N    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ low trip point

* ----------------------------------------------------------------------------
* Hold latch and output
* ----------------------------------------------------------------------------
* The decision is held through reset, so the capture edge of the logic may
* fall at the start of the next reset.
XSET QB   P1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        $ overpowers the keeper pair
XRST Q    N1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        $ overpowers the keeper pair
XHQN Q    QB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum keeper
XHQP Q    QB   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum keeper
XHBN QB   Q    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum keeper
XHBP QB   Q    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42        $ minimum keeper
XON  OUT  QB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42  ps=2.42        $ drives about 20 fF
XOP  OUT  QB   VDDA VDDA sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26  ps=3.26        $ drives about 20 fF
.ends arcif_comparator
