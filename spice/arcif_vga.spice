* ============================================================================
* arcif_vga.spice  two-stage constant-gm VGA with offset DAC
* ============================================================================
.subckt arcif_vga VDDA VSS PD INP INN OUTP OUTN VCM IB1 IB2 IB3
+ S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S2_0 S2_1 S2_2 S2_3 S2_4 S2_5
+ DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6

* ----------------------------------------------------------------------------
* Bias mirrors and power-down
* ----------------------------------------------------------------------------
* Tail and replica mirrors use one unit (w=2 l=1, 2.5 uA), so ratios are unit counts.
Xdiode1 IB1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=1    nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16  $ two units, 5 uA
Xdiode2 IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=1    nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16  $ two units, 5 uA
Xdiode3 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=1    nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16  $ two units, 5 uA
Xoff1   IB1 PD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ minimum, holds gates low
Xoff2   IB2 PD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ minimum, holds gates low
Xoff3   IB3 PD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ minimum, holds gates low

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------
Xpair1p out1n INP src1p VSS sky130_fd_pr__nfet_03v3_nvt w=150 l=0.9 nf=2 ad=43.50 as=43.50 pd=151.16 ps=151.16  $ native at the top length bin, gm/Id 20
Xpair1n out1p INN src1n VSS sky130_fd_pr__nfet_03v3_nvt w=150 l=0.9 nf=2 ad=43.50 as=43.50 pd=151.16 ps=151.16  $ native at the top length bin, gm/Id 20
Xsink1p src1p IB1 VSS   VSS sky130_fd_pr__nfet_01v8     w=40  l=1   nf=20 ad=11.60 as=11.60 pd=51.60 ps=51.60   $ 20 units, 50 uA half tail
Xsink1n src1n IB1 VSS   VSS sky130_fd_pr__nfet_01v8     w=40  l=1   nf=20 ad=11.60 as=11.60 pd=51.60 ps=51.60   $ 20 units, 50 uA half tail

* loads
Xload1p VDDA out1p VSS sky130_fd_pr__res_high_po w=1.41 l=36.20  $ 0.45 V drop at 50 uA, native drain headroom
Xload1n VDDA out1n VSS sky130_fd_pr__res_high_po w=1.41 l=36.20  $ 0.45 V drop at 50 uA, native drain headroom

* degeneration, each switch adds one branch in parallel
Xbase1   src1p   src1n   VSS sky130_fd_pr__res_high_po w=1.41 l=53.76  $ 12.66 kOhm, sets 0 dB
Xarm1p_0 src1p   arm1p_0 VSS sky130_fd_pr__res_high_po w=1.41 l=79.93  $ 18.69 kOhm half, step to 2 dB
Xarm1n_0 arm1n_0 src1n   VSS sky130_fd_pr__res_high_po w=1.41 l=79.93  $ 18.69 kOhm half, step to 2 dB
Xarm1p_1 src1p   arm1p_1 VSS sky130_fd_pr__res_high_po w=1.41 l=56.38  $ 13.26 kOhm half, step to 4 dB
Xarm1n_1 arm1n_1 src1n   VSS sky130_fd_pr__res_high_po w=1.41 l=56.38  $ 13.26 kOhm half, step to 4 dB
Xarm1p_2 src1p   arm1p_2 VSS sky130_fd_pr__res_high_po w=1.41 l=38.10  $ 9.05 kOhm half, step to 6 dB
Xarm1n_2 arm1n_2 src1n   VSS sky130_fd_pr__res_high_po w=1.41 l=38.10  $ 9.05 kOhm half, step to 6 dB
Xarm1p_3 src1p   arm1p_3 VSS sky130_fd_pr__res_high_po w=1.41 l=24.07  $ 5.82 kOhm half, step to 8 dB
Xarm1n_3 arm1n_3 src1n   VSS sky130_fd_pr__res_high_po w=1.41 l=24.07  $ 5.82 kOhm half, step to 8 dB
Xarm1p_4 src1p   arm1p_4 VSS sky130_fd_pr__res_high_po w=1.41 l=13.65  $ 3.42 kOhm half, step to 10 dB
Xarm1n_4 arm1n_4 src1n   VSS sky130_fd_pr__res_high_po w=1.41 l=13.65  $ 3.42 kOhm half, step to 10 dB
Xarm1p_5 src1p   arm1p_5 VSS sky130_fd_pr__res_high_po w=1.41 l=5.70   $ 1.60 kOhm half, step to 12 dB plus 0.1 dB, centres large signals at code 6
Xarm1n_5 arm1n_5 src1n   VSS sky130_fd_pr__res_high_po w=1.41 l=5.70   $ 1.60 kOhm half, step to 12 dB plus 0.1 dB, centres large signals at code 6

* gain switches at the branch midpoints
Xswitch1_0 arm1p_0 S1_0 arm1n_0 VSS sky130_fd_pr__nfet_01v8_lvt w=5  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ under 4% of its branch at ss_hot
Xswitch1_1 arm1p_1 S1_1 arm1n_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7  l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58      $ under 4% of its branch at ss_hot
Xswitch1_2 arm1p_2 S1_2 arm1n_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.90 as=2.90 pd=20.58 ps=20.58      $ under 4% of its branch at ss_hot
Xswitch1_3 arm1p_3 S1_3 arm1n_3 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58      $ under 4% of its branch at ss_hot
Xswitch1_4 arm1p_4 S1_4 arm1n_4 VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58      $ under 4% of its branch at ss_hot
Xswitch1_5 arm1p_5 S1_5 arm1n_5 VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.35 ad=14.50 as=14.50 pd=100.58 ps=100.58  $ under 4% of its branch at ss_hot

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------
Xpair2p OUTN  out1p src2p VSS sky130_fd_pr__nfet_01v8_lvt w=48  l=0.35 nf=4 ad=13.92 as=13.92 pd=50.32 ps=50.32     $ small Cgd keeps the stage-1 pole high
Xpair2n OUTP  out1n src2n VSS sky130_fd_pr__nfet_01v8_lvt w=48  l=0.35 nf=4 ad=13.92 as=13.92 pd=50.32 ps=50.32     $ small Cgd keeps the stage-1 pole high
Xsink2p src2p IB2   VSS   VSS sky130_fd_pr__nfet_01v8     w=120 l=1    nf=60 ad=34.80 as=34.80 pd=154.80 ps=154.80  $ 60 units, 150 uA half tail
Xsink2n src2n IB2   VSS   VSS sky130_fd_pr__nfet_01v8     w=120 l=1    nf=60 ad=34.80 as=34.80 pd=154.80 ps=154.80  $ 60 units, 150 uA half tail

* loads
Xload2pa VDDA OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ two units, 0.42 V drop, gain 0.35 dB up against compression
Xload2pb VDDA OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ two units, 0.42 V drop, gain 0.35 dB up against compression
Xload2na VDDA OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ two units, 0.42 V drop, gain 0.35 dB up against compression
Xload2nb VDDA OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ two units, 0.42 V drop, gain 0.35 dB up against compression

* degeneration, each switch adds one branch in parallel; codes 10 to 12 are
* raised by 0.12 dB a step, which centres code 12 over the corners (it falls
* 0.87 dB from ff_hot to ss_hot, vga_ac)
Xbase2   src2p   src2n   VSS sky130_fd_pr__res_high_po w=2.85 l=35.42  $ 4.18 kOhm, sets 0 dB
Xarm2p_0 src2p   arm2p_0 VSS sky130_fd_pr__res_high_po w=2.85 l=52.66  $ 6.14 kOhm half, step to 2 dB
Xarm2n_0 arm2n_0 src2n   VSS sky130_fd_pr__res_high_po w=2.85 l=52.66  $ 6.14 kOhm half, step to 2 dB
Xarm2p_1 src2p   arm2p_1 VSS sky130_fd_pr__res_high_po w=2.85 l=37.14  $ 4.37 kOhm half, step to 4 dB
Xarm2n_1 arm2n_1 src2n   VSS sky130_fd_pr__res_high_po w=2.85 l=37.14  $ 4.37 kOhm half, step to 4 dB
Xarm2p_2 src2p   arm2p_2 VSS sky130_fd_pr__res_high_po w=2.85 l=25.11  $ 3.00 kOhm half, step to 6 dB
Xarm2n_2 arm2n_2 src2n   VSS sky130_fd_pr__res_high_po w=2.85 l=25.11  $ 3.00 kOhm half, step to 6 dB
Xarm2p_3 src2p   arm2p_3 VSS sky130_fd_pr__res_high_po w=2.85 l=14.61  $ 1.81 kOhm half, step to 8 dB plus 0.12 dB
Xarm2n_3 arm2n_3 src2n   VSS sky130_fd_pr__res_high_po w=2.85 l=14.61  $ 1.81 kOhm half, step to 8 dB plus 0.12 dB
Xarm2p_4 src2p   arm2p_4 VSS sky130_fd_pr__res_high_po w=2.85 l=7.78   $ 1.03 kOhm half, step to 10 dB plus 0.23 dB
Xarm2n_4 arm2n_4 src2n   VSS sky130_fd_pr__res_high_po w=2.85 l=7.78   $ 1.03 kOhm half, step to 10 dB plus 0.23 dB
Xarm2p_5 src2p   arm2p_5 VSS sky130_fd_pr__res_high_po w=2.85 l=3.05   $ 0.49 kOhm half, step to 12 dB plus 0.35 dB
Xarm2n_5 arm2n_5 src2n   VSS sky130_fd_pr__res_high_po w=2.85 l=3.05   $ 0.49 kOhm half, step to 12 dB plus 0.35 dB

* gain switches at the branch midpoints
Xswitch2_0 arm2p_0 S2_0 arm2n_0 VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ under 4% of its branch at ss_hot
Xswitch2_1 arm2p_1 S2_1 arm2n_1 VSS sky130_fd_pr__nfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58      $ under 4% of its branch at ss_hot
Xswitch2_2 arm2p_2 S2_2 arm2n_2 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58      $ under 4% of its branch at ss_hot
Xswitch2_3 arm2p_3 S2_3 arm2n_3 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58      $ under 4% of its branch at ss_hot
Xswitch2_4 arm2p_4 S2_4 arm2n_4 VSS sky130_fd_pr__nfet_01v8_lvt w=43 l=0.35 ad=12.47 as=12.47 pd=86.58 ps=86.58    $ under 4% of its branch at ss_hot
Xswitch2_5 arm2p_5 S2_5 arm2n_5 VSS sky130_fd_pr__nfet_01v8_lvt w=91 l=0.35 ad=26.39 as=26.39 pd=182.58 ps=182.58  $ under 4% of its branch at ss_hot

* ----------------------------------------------------------------------------
* Offset DAC
* ----------------------------------------------------------------------------
* Bit k sinks 2^k units from out1n when set, else from out1p. The spare unit on
* out1p centres code 64. Seven bits give about 70 mV each way at tt, so the
* range still exceeds 45 mV where the load resistors and units are low.
Xinvn0 dacb0 DAC0 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
Xinvp0 dacb0 DAC0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
Xinvn1 dacb1 DAC1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
Xinvp1 dacb1 DAC1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
Xinvn2 dacb2 DAC2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
Xinvp2 dacb2 DAC2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
Xinvn3 dacb3 DAC3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
Xinvp3 dacb3 DAC3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
Xinvn4 dacb4 DAC4 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
Xinvp4 dacb4 DAC4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
Xinvn5 dacb5 DAC5 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
Xinvp5 dacb5 DAC5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
Xinvn6 dacb6 DAC6 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
Xinvp6 dacb6 DAC6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum

Xcell0 cell0 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.7 ad=0.14 as=0.14 pd=1.58 ps=1.58       $ one unit of 0.07 uA
Xcell1 cell1 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.7 m=2 ad=0.14 as=0.14 pd=1.58 ps=1.58   $ 2 units of 0.07 uA
Xcell2 cell2 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.7 m=4 ad=0.14 as=0.14 pd=1.58 ps=1.58   $ 4 units of 0.07 uA
Xcell3 cell3 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.7 m=8 ad=0.14 as=0.14 pd=1.58 ps=1.58   $ 8 units of 0.07 uA
Xcell4 cell4 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.7 m=16 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ 16 units of 0.07 uA
Xcell5 cell5 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.7 m=32 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ 32 units of 0.07 uA
Xcell6 cell6 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.7 m=64 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ 64 units of 0.07 uA
Xcellx out1p IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.7 ad=0.14 as=0.14 pd=1.58 ps=1.58       $ half-code centring unit

* The steering switches are l=0.5 because at l=0.15 the DC solver fell back to
* gmin stepping at every point of a sweep.
Xsteerp0 out1n DAC0  cell0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteern0 out1p dacb0 cell0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteerp1 out1n DAC1  cell1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteern1 out1p dacb1 cell1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteerp2 out1n DAC2  cell2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteern2 out1p dacb2 cell2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteerp3 out1n DAC3  cell3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteern3 out1p dacb3 cell3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteerp4 out1n DAC4  cell4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteern4 out1p dacb4 cell4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteerp5 out1n DAC5  cell5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteern5 out1p dacb5 cell5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteerp6 out1n DAC6  cell6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
Xsteern6 out1p dacb6 cell6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width

* ----------------------------------------------------------------------------
* Output common-mode replica
* ----------------------------------------------------------------------------
* 5 uA into 15 load units in series copies 150 uA into half a unit. The lvt diode
* keeps the mirror drain near the stage-2 sink drains, so both mirrors match.
Xrep0  VDDA  rep0  VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep1  rep0  rep1  VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep2  rep1  rep2  VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep3  rep2  rep3  VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep4  rep3  rep4  VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep5  rep4  rep5  VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep6  rep5  rep6  VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep7  rep6  rep7  VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep8  rep7  rep8  VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep9  rep8  rep9  VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep10 rep9  rep10 VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep11 rep10 rep11 VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep12 rep11 rep12 VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep13 rep12 rep13 VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series
Xrep14 rep13 VCM   VSS sky130_fd_pr__res_high_po w=1.41 l=23.10  $ load unit, 15 in series

Xshift0  VCM  VCM repl VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.43 as=0.43 pd=3.58 ps=3.58       $ mirror drain near the sink drains
Xreplica repl IB3 VSS  VSS sky130_fd_pr__nfet_01v8     w=4   l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16  $ two units, 5 uA
.ends arcif_vga
