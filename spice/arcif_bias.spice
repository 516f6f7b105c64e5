* ==============================================================================
* arcif_bias.spice
* Constant-gm bias, zero-drift span reference and mirrors
* ==============================================================================
.subckt arcif_bias VDDA VSS PD IGM1 IGM2 IGM3 IREF

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* PD complement
XPDN  PDB   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58       $ logic only
XPDP  PDB   PD    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58       $ logic only

* Gate clamps, standard Vt for low leakage
XSWN  VNG   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58       $ NMOS gates to VSS
XSWP  VPG   PDB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58       $ core PMOS gates to VDDA
XSWQ  VPO   PDB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58       $ output mirror gates to VDDA
XSWO  OUT   PDB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58       $ span mirror gates to VDDA

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
XMP1  VPG   VPG   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=3     l=3     ad=0.87  as=0.87  pd=6.58  ps=6.58       $ small gate load keeps the loop fast
XMP2  VNG   VPG   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=3     l=3     ad=0.87  as=0.87  pd=6.58  ps=6.58       $ matches XMP1
XMN1  VNG   VNG   VSS   VSS   sky130_fd_pr__nfet_01v8     w=6     l=1.5   ad=1.74  as=1.74  pd=12.6  ps=12.6       $ moderate inversion at 4.7 uA
XMN2  VPG   VNG   NS    VSS   sky130_fd_pr__nfet_01v8     w=6     l=1.5   ad=1.74  as=1.74  pd=12.6  ps=12.6  m=4  $ K = 4, so gm of XMN1 is 1/RB
XRB   NS    VSS   VSS         sky130_fd_pr__res_high_po   w=1.41  l=54.5                                           $ 12.9 kOhm sets 5 uA outputs

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* KICK is held at VSS in power-down. Once released, XMS1 pulls VNG up until
* the running core has charged KICK through XMKC, which leaves no static
* path. XMS2 opens both branches in power-down.
XMS2  SK    PD    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1     l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58       $ standard Vt, off in power-down
XMS1  VNG   KICK  SK    VDDA  sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29  as=0.29  pd=2.58  ps=2.58       $ sized for about 2x overshoot
XMKC  KICK  VPG   SK    VDDA  sky130_fd_pr__pfet_01v8_lvt w=4     l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58       $ core copy ends the kick
XCK   KICK  VSS               sky130_fd_pr__cap_mim_m3_1  w=4     l=4                                              $ 32 fF sets kick length
XMKD  KICK  PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58       $ discharge in power-down

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------
* A separate diode drives the output gates, so their capacitance stays outside
* the positive-feedback loop of the core.
XMNM  VPO   VNG   VSS   VSS   sky130_fd_pr__nfet_01v8     w=9     l=1.5   ad=2.61  as=2.61  pd=18.6  ps=18.6       $ 1.5 x XMN1 for a fast VPO
XMPO  VPO   VPO   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=6     l=4     ad=1.74  as=1.74  pd=12.6  ps=12.6       $ 1.5 x output unit
XO1   IGM1  VPO   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4     l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58       $ long L for 0.3 V to VDDA - 0.6 V
XO2   IGM2  VPO   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4     l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58       $ output unit
XO3   IGM3  VPO   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4     l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58       $ output unit

* ------------------------------------------------------------------------------
* Zero-drift voltage
* ------------------------------------------------------------------------------
* XMZ runs where its falling threshold cancels the overdrive rise of a
* constant-gm current. At 27 C that is half the current at which the same
* device has zero drift under a constant current. Its width also sets the
* span at the typical corner.
XMPZ  VZ    VPO   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58  as=0.58  pd=4.58  ps=4.58       $ half unit, 2.5 uA
XMZ   VZ    VZ    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.64  l=2     ad=0.186 as=0.186 pd=1.86  ps=1.86       $ W/L = 0.32 for zero drift

* ------------------------------------------------------------------------------
* Span amplifier
* ------------------------------------------------------------------------------
* Source degeneration lowers gm, so the slew rate is high for the unity-gain
* frequency. A single tail keeps tail mismatch out of the offset.
XT    ST    VNG   VSS   VSS   sky130_fd_pr__nfet_01v8     w=6     l=1     ad=1.74  as=1.74  pd=12.6  ps=12.6       $ 4.9 uA at 0.18 V
XRDA  SA    ST    VSS         sky130_fd_pr__res_high_po   w=0.69  l=100                                            $ 48 kOhm, 120 mV drop
XRDB  SB    ST    VSS         sky130_fd_pr__res_high_po   w=0.69  l=100                                            $ matches XRDA
XIA   DA    VS    SA    VSS   sky130_fd_pr__nfet_01v8_lvt w=8     l=1     ad=2.32  as=2.32  pd=16.6  ps=16.6       $ low Vt leaves tail headroom
XIB   OUT   VZ    SB    VSS   sky130_fd_pr__nfet_01v8_lvt w=8     l=1     ad=2.32  as=2.32  pd=16.6  ps=16.6       $ matches XIA
XLA   DA    DA    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=1     l=2     ad=0.29  as=0.29  pd=2.58  ps=2.58       $ small mirror pole capacitance
XLB   OUT   DA    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=1     l=2     ad=0.29  as=0.29  pd=2.58  ps=2.58       $ matches XLA

* Miller compensation across XMR
XRZ   OUT   CZ    VSS         sky130_fd_pr__res_high_po   w=1.41  l=100                                            $ 23 kOhm moves the zero left
XCC   CZ    VR                sky130_fd_pr__cap_mim_m3_1  w=7     l=7                                              $ 98 fF for 60 degrees or more

* ------------------------------------------------------------------------------
* Span current
* ------------------------------------------------------------------------------
XMR   VR    OUT   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4     l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58       $ L = 4 halves mirror mismatch
XMI   IREF  OUT   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4     l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58       $ matches XMR

* RR is 23 units of 3.6 kOhm. A unit's head is about 6% of it, while the
* ladder's 5.73 um segments carry heads of 14 to 31% of theirs, so the head
* does not cancel in the span: a corner that moves head against body moves
* the span a little, -0.04 to +0.06 dB at the four corners (bias bench). The
* sense unit carries no current and gives the loop a series element where a
* test signal can be injected.
XRS   VR    VS    VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ sense unit
XR01  VR    R01   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR02  R01   R02   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR03  R02   R03   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR04  R03   R04   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR05  R04   R05   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR06  R05   R06   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR07  R06   R07   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR08  R07   R08   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR09  R08   R09   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR10  R09   R10   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR11  R10   R11   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR12  R11   R12   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR13  R12   R13   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR14  R13   R14   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR15  R14   R15   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR16  R15   R16   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR17  R16   R17   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR18  R17   R18   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR19  R18   R19   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR20  R19   R20   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR21  R20   R21   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR22  R21   R22   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit
XR23  R22   VSS   VSS         sky130_fd_pr__res_high_po   w=1.41  l=14.41                                          $ unit

.ends arcif_bias
