* ============================================================================
* arcif_agc.spice  --  AGC logic in d_cosim with its bridges
* ============================================================================
* The AGC is rtl/arcif_agc.sv compiled by Verilator (make agc). Its supply
* current is not simulated; the logic's power comes from the flow.

.subckt arcif_agc VDDD VSS CLK RST_N PD MODE0 MODE1 GSET0 GSET1 GSET2 GSET3
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ CODE0 CODE1 CODE2 CODE3 GAIN0 GAIN1 GAIN2 GAIN3 VALID
+ S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S2_0 S2_1 S2_2 S2_3 S2_4 S2_5
+ DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6

* ----------------------------------------------------------------------------
* Input pins
* ----------------------------------------------------------------------------
* flop and gate input load
CCLK   CLK   VSS  4f
CRST   RST_N VSS  2f
CPD    PD    VSS  4f
CM0    MODE0 VSS  2f
CM1    MODE1 VSS  2f
CG0    GSET0 VSS  2f
CG1    GSET1 VSS  2f
CG2    GSET2 VSS  2f
CG3    GSET3 VSS  2f
CT1    T1    VSS  3f
CT2    T2    VSS  3f
CT3    T3    VSS  3f
CT4    T4    VSS  3f
CT5    T5    VSS  3f
CT6    T6    VSS  3f
CT7    T7    VSS  3f
CT8    T8    VSS  3f
CT9    T9    VSS  3f
CT10   T10   VSS  3f
CT11   T11   VSS  3f
CT12   T12   VSS  3f
CT13   T13   VSS  3f
CT14   T14   VSS  3f
CT15   T15   VSS  3f

* a single threshold at half the logic supply, so no input is ever unknown
AIN [T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+    GSET3 GSET2 GSET1 GSET0 MODE1 MODE0 PD RST_N CLK]
+   [d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9
+    d8 d7 d6 d5 d4 d3 d2 d1 d0] agc_in
.model agc_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* d_cosim takes the first node of a vector as its most significant bit.
ALOGIC [d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9
+       d8 d7 d6 d5 d4 d3 d2 d1 d0]
+      [q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12
+       q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] agc_logic
.model agc_logic d_cosim simulation="$ROOT/build/agc/arcif_agc.so" delay=300p

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
AOUT [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+     q18 q19 q20 q21 q22 q23 q24 q25 q26 q27]
+    [CODE0 CODE1 CODE2 CODE3 GAIN0 GAIN1 GAIN2 GAIN3 VALID
+     S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S2_0 S2_1 S2_2 S2_3 S2_4 S2_5
+     DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6] agc_out
.model agc_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=150p t_fall=150p
.ends arcif_agc
