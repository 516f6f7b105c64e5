flash_thresholds: bisection of the fifteen flash thresholds, array alone
* ============================================================================
* flash_thresholds.sp  --  the drawn array alone, driven like the VGA output
* ============================================================================
* The array is the only block of this deck, so that signoff/arcif_flash.toml
* judges the extracted array's own thresholds. The VGA's output is replaced
* by its load: an ideal level at the macro's common mode behind two
* res_high_po units a side, the devices that set the VGA's output
* resistance, and its drain and wire capacitance. The bias is replaced by
* its nominal 10 uA reference current. The clock is gated and buffered by
* the kit cells of arcif_core. The search itself is thresholds_search.inc,
* as in thresholds.sp.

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
* Power-down and clock
* ----------------------------------------------------------------------------
* arcif_core gates the clock with PD and drives the array's CLK from a
* sky130_fd_sc_hd__clkbuf_16. Here its output stage is drawn from the kit's
* devices, sixteen 1 um PMOS and 0.42 um NMOS fingers, so that the clock
* sags under the array's load as it does in the macro. The extracted kit
* cells, which signoff supplies in this configuration, left the first time
* step without convergence in this deck (2 ns trials at tt), and a deck with
* these two devices in their place converged at once. CLK is the clock
* before the stage, read by the post script, and PD reaches the array
* through 100 Ohm in place of its buffer.
VPS    PDS    0      pwl(0 {vddd} 20n {vddd} 20.1n 0)
RPD    PDS    PDA    100
VCK    CLK    0      pulse(0 {vddd} {start} {edge} {edge} {period/2-edge} {period})
VCKI   CKI    0      pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
XCKP   CLKC   CKI    VCLOCK VCLOCK sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=16
XCKN   CLKC   CKI    0      0      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=16

* ----------------------------------------------------------------------------
* The VGA's output, replaced by its load
* ----------------------------------------------------------------------------
* arcif_vga holds its outputs and VCM 0.42 V (tt) to 0.52 V (ff_hot) below
* VDDA (VGA-driven thresholds bench, quiet start), so the level here sits
* 0.45 V below. Each output is a level behind the two load units of the
* VGA's second stage in parallel (about 16 kOhm), with 40 fF for the drain
* of its 48/0.35 um pair device and 20 fF of wiring. The control section
* sets each probe on VSP and VSN; the first sits near the lowest threshold.
VCM    VCMS   0      {vdd-0.45}
VSP    SRCP   VCMS   dc -0.18
VSN    VCMS   SRCN   dc -0.18
* The VGA's VCM comes from its 5 uA low-threshold replica diode, about 8 kOhm.
RVCM   VCMS   VCM    8k
XLPA   SRCP   OUTP   0      sky130_fd_pr__res_high_po w=1.41 l=23.10
XLPB   SRCP   OUTP   0      sky130_fd_pr__res_high_po w=1.41 l=23.10
XLNA   SRCN   OUTN   0      sky130_fd_pr__res_high_po w=1.41 l=23.10
XLNB   SRCN   OUTN   0      sky130_fd_pr__res_high_po w=1.41 l=23.10
CDP    OUTP   0      40f
CDN    OUTN   0      40f

* ----------------------------------------------------------------------------
* Reference current of arcif_bias, nominal
* ----------------------------------------------------------------------------
* The bias gives 9.9 uA at tt and 11.3 uA at ff_hot (same runs); its spread
* over the corners is the VGA-driven bench's to judge.
IRF    VDDA   IREF   10u

* ----------------------------------------------------------------------------
* Flash
* ----------------------------------------------------------------------------
XF     VFLASH 0 PDA CLKC OUTP OUTN VCM IREF
+      T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 arcif_flash

* ----------------------------------------------------------------------------
* Wire loads of arcif_core
* ----------------------------------------------------------------------------
CWOP   OUTP   0      20f
CWON   OUTN   0      20f
CWCK   CLKC   0      20f
CWPD   PDA    0      30f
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

* The tolerances of thresholds.sp, for the same reasons.
.option klu trtol=3 chgtol=3e-14

.csparam gain0=1 source0=-0.36
.include $ROOT/benches/thresholds_search.inc
.end
