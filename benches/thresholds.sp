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
* output read before each edge by 0.1 to 0.2 mV. A charge tolerance of
* 3e-14 C (default 1e-14) takes 78 time points a clock cycle instead of 110.
* Against the default, on the extracted array at tt, it moved thresholds by
* up to 0.84 mV (error 0.50 against 0.45 mV), the kick from 19.1 to 18.1 mV
* and the 1 mV decision from 4.97 to 4.89 ns, for 31% less CPU; at 1e-13
* the kick read 14.6 mV, and device bypass moved thresholds by 2.3 mV.
.option klu trtol=3 chgtol=3e-14

.csparam gain0=3.98 source0=-0.0904
.include $ROOT/benches/thresholds_search.inc
.end
