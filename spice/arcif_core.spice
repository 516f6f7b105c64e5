* ============================================================================
* arcif_core.spice  --  ARCIF macro top level
* ============================================================================
* Wire loads here are estimates for the unplaced blocks; a block that is drawn
* brings its own extracted capacitance and loses its estimate.

.include arcif_agc.spice

.subckt arcif_core VDDA VDDD VSS INP INN CLK PD RST_N MODE0 MODE1
+ GSET0 GSET1 GSET2 GSET3 CODE0 CODE1 CODE2 CODE3 GAIN0 GAIN1 GAIN2 GAIN3 VALID

* ----------------------------------------------------------------------------
* Power-down and clock gate
* ----------------------------------------------------------------------------
* The clock is gated at the pin, on VDDD, so a clock left running in
* power-down toggles nothing on VDDA. The comparator clock also supplies the
* fifteen detectors during each decision, so its buffer is a clkbuf_16: with
* a clkbuf_8 on the extracted array the clock sagged to 1.57 V at tt just as
* the detectors fired, and the end of integration came later.
XCKG   PD    CLK   VSS VSS VDDD VDDD CLKG  sky130_fd_sc_hd__and2b_1
XCKB   CLKG  VSS   VSS VDDA VDDA CLKC      sky130_fd_sc_hd__clkbuf_16
XPDB   PD    VSS   VSS VDDA VDDA PDA       sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Switch-gate buffers
* ----------------------------------------------------------------------------
* VDDA-side buffers take the VDDD codes directly. The supplies differ by at
* most 0.36 V, about half the hvt PMOS threshold, so the first stage leaks
* at most some 10 nA at 85 C with VDDD low, and VDDA alone sets every
* switch's gate drive.
XBS10  S1_0D  VSS  VSS  VDDA VDDA S1_0   sky130_fd_sc_hd__buf_1
XBS11  S1_1D  VSS  VSS  VDDA VDDA S1_1   sky130_fd_sc_hd__buf_1
XBS12  S1_2D  VSS  VSS  VDDA VDDA S1_2   sky130_fd_sc_hd__buf_1
XBS13  S1_3D  VSS  VSS  VDDA VDDA S1_3   sky130_fd_sc_hd__buf_1
XBS14  S1_4D  VSS  VSS  VDDA VDDA S1_4   sky130_fd_sc_hd__buf_1
XBS15  S1_5D  VSS  VSS  VDDA VDDA S1_5   sky130_fd_sc_hd__buf_1
XBS20  S2_0D  VSS  VSS  VDDA VDDA S2_0   sky130_fd_sc_hd__buf_1
XBS21  S2_1D  VSS  VSS  VDDA VDDA S2_1   sky130_fd_sc_hd__buf_1
XBS22  S2_2D  VSS  VSS  VDDA VDDA S2_2   sky130_fd_sc_hd__buf_1
XBS23  S2_3D  VSS  VSS  VDDA VDDA S2_3   sky130_fd_sc_hd__buf_1
XBS24  S2_4D  VSS  VSS  VDDA VDDA S2_4   sky130_fd_sc_hd__buf_1
XBS25  S2_5D  VSS  VSS  VDDA VDDA S2_5   sky130_fd_sc_hd__buf_1
XBD0   DAC0D  VSS  VSS  VDDA VDDA DAC0   sky130_fd_sc_hd__buf_1
XBD1   DAC1D  VSS  VSS  VDDA VDDA DAC1   sky130_fd_sc_hd__buf_1
XBD2   DAC2D  VSS  VSS  VDDA VDDA DAC2   sky130_fd_sc_hd__buf_1
XBD3   DAC3D  VSS  VSS  VDDA VDDA DAC3   sky130_fd_sc_hd__buf_1
XBD4   DAC4D  VSS  VSS  VDDA VDDA DAC4   sky130_fd_sc_hd__buf_1
XBD5   DAC5D  VSS  VSS  VDDA VDDA DAC5   sky130_fd_sc_hd__buf_1
XBD6   DAC6D  VSS  VSS  VDDA VDDA DAC6   sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------
XBIAS  VDDA VSS PDA IGM1 IGM2 IGM3 IREF arcif_bias
XVGA   VDDA VSS PDA INP INN OUTP OUTN VCM IGM1 IGM2 IGM3
+      S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S2_0 S2_1 S2_2 S2_3 S2_4 S2_5
+      DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6 arcif_vga
XFLASH VDDA VSS PDA CLKC OUTP OUTN VCM IREF
+      T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 arcif_flash

* ----------------------------------------------------------------------------
* AGC
* ----------------------------------------------------------------------------
XAGC   VDDD VSS CLK RST_N PD MODE0 MODE1 GSET0 GSET1 GSET2 GSET3
+      T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+      CODE0 CODE1 CODE2 CODE3 GAIN0 GAIN1 GAIN2 GAIN3 VALID
+      S1_0D S1_1D S1_2D S1_3D S1_4D S1_5D S2_0D S2_1D S2_2D S2_3D S2_4D S2_5D
+      DAC0D DAC1D DAC2D DAC3D DAC4D DAC5D DAC6D arcif_agc

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* VGA to the array, about 150 um of metal 2 a side. The tracks along the
* array and its clock spine are in the array's extraction.
CWOP   OUTP  VSS  20f
CWON   OUTN  VSS  20f
* clock buffer to the array
CWCK   CLKC  VSS  20f
CWPD   PDA   VSS  30f
CWVC   VCM   VSS  20f
CWIR   IREF  VSS  20f
* decision lines to the AGC
CWT1   T1    VSS  15f
CWT2   T2    VSS  15f
CWT3   T3    VSS  15f
CWT4   T4    VSS  15f
CWT5   T5    VSS  15f
CWT6   T6    VSS  15f
CWT7   T7    VSS  15f
CWT8   T8    VSS  15f
CWT9   T9    VSS  15f
CWT10  T10   VSS  15f
CWT11  T11   VSS  15f
CWT12  T12   VSS  15f
CWT13  T13   VSS  15f
CWT14  T14   VSS  15f
CWT15  T15   VSS  15f
* switch-gate lines
CWS10  S1_0     VSS  10f
CWS11  S1_1     VSS  10f
CWS12  S1_2     VSS  10f
CWS13  S1_3     VSS  10f
CWS14  S1_4     VSS  10f
CWS15  S1_5     VSS  10f
CWS20  S2_0     VSS  10f
CWS21  S2_1     VSS  10f
CWS22  S2_2     VSS  10f
CWS23  S2_3     VSS  10f
CWS24  S2_4     VSS  10f
CWS25  S2_5     VSS  10f
CWD0   DAC0     VSS  10f
CWD1   DAC1     VSS  10f
CWD2   DAC2     VSS  10f
CWD3   DAC3     VSS  10f
CWD4   DAC4     VSS  10f
CWD5   DAC5     VSS  10f
CWD6   DAC6     VSS  10f
.ends arcif_core
