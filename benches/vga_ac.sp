vga_ac: gain, bandwidth, compression, offset DAC and supply of arcif_vga
* ============================================================================
* vga_ac.sp  gain codes, poles, compression and DAC of the VGA
* ============================================================================

.param code = 6
.param dac  = 64
.param span = 0.1

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vvga   vdda  0 {vdd}
Vbias  vbias 0 {vdd}
Vdig   vddd  0 {vddd}
Vpd    pd    0 0

Xbias  vbias 0 pd ib1 ib2 ib3 iref arcif_bias

* ----------------------------------------------------------------------------
* Input through 50 Ohm at 0.8 V
* ----------------------------------------------------------------------------
Vdiff  diff  ramp dc 0 ac 1
Vramp  ramp  0 pwl(0 0 100n 0 600n {-span} 2.6u {span})
Vcm    cm    0 0.8
Einp   srcp  cm diff 0  0.5
Einn   srcn  cm diff 0 -0.5
Rinp   srcp  inp 50
Rinn   srcn  inn 50

* ----------------------------------------------------------------------------
* Gain and DAC codes through the macro's VDDA-side buffers
* ----------------------------------------------------------------------------
Vs1_0  a1_0  0 {code > 0  ? vddd : 0}
Vs1_1  a1_1  0 {code > 1  ? vddd : 0}
Vs1_2  a1_2  0 {code > 2  ? vddd : 0}
Vs1_3  a1_3  0 {code > 3  ? vddd : 0}
Vs1_4  a1_4  0 {code > 4  ? vddd : 0}
Vs1_5  a1_5  0 {code > 5  ? vddd : 0}
Vs2_0  a2_0  0 {code > 6  ? vddd : 0}
Vs2_1  a2_1  0 {code > 7  ? vddd : 0}
Vs2_2  a2_2  0 {code > 8  ? vddd : 0}
Vs2_3  a2_3  0 {code > 9  ? vddd : 0}
Vs2_4  a2_4  0 {code > 10 ? vddd : 0}
Vs2_5  a2_5  0 {code > 11 ? vddd : 0}
Vdac0  ad0   0 {floor(dac / 1)  - 2 * floor(dac / 2)  > 0.5 ? vddd : 0}
Vdac1  ad1   0 {floor(dac / 2)  - 2 * floor(dac / 4)  > 0.5 ? vddd : 0}
Vdac2  ad2   0 {floor(dac / 4)  - 2 * floor(dac / 8)  > 0.5 ? vddd : 0}
Vdac3  ad3   0 {floor(dac / 8)  - 2 * floor(dac / 16) > 0.5 ? vddd : 0}
Vdac4  ad4   0 {floor(dac / 16) - 2 * floor(dac / 32) > 0.5 ? vddd : 0}
Vdac5  ad5   0 {floor(dac / 32) - 2 * floor(dac / 64) > 0.5 ? vddd : 0}
Vdac6  ad6   0 {floor(dac / 64) - 2 * floor(dac / 128) > 0.5 ? vddd : 0}

Xbf1_0 a1_0  0 0 vdda vdda s1_0  sky130_fd_sc_hd__buf_1
Xbf1_1 a1_1  0 0 vdda vdda s1_1  sky130_fd_sc_hd__buf_1
Xbf1_2 a1_2  0 0 vdda vdda s1_2  sky130_fd_sc_hd__buf_1
Xbf1_3 a1_3  0 0 vdda vdda s1_3  sky130_fd_sc_hd__buf_1
Xbf1_4 a1_4  0 0 vdda vdda s1_4  sky130_fd_sc_hd__buf_1
Xbf1_5 a1_5  0 0 vdda vdda s1_5  sky130_fd_sc_hd__buf_1
Xbf2_0 a2_0  0 0 vdda vdda s2_0  sky130_fd_sc_hd__buf_1
Xbf2_1 a2_1  0 0 vdda vdda s2_1  sky130_fd_sc_hd__buf_1
Xbf2_2 a2_2  0 0 vdda vdda s2_2  sky130_fd_sc_hd__buf_1
Xbf2_3 a2_3  0 0 vdda vdda s2_3  sky130_fd_sc_hd__buf_1
Xbf2_4 a2_4  0 0 vdda vdda s2_4  sky130_fd_sc_hd__buf_1
Xbf2_5 a2_5  0 0 vdda vdda s2_5  sky130_fd_sc_hd__buf_1
Xbfd0  ad0   0 0 vdda vdda d0    sky130_fd_sc_hd__buf_1
Xbfd1  ad1   0 0 vdda vdda d1    sky130_fd_sc_hd__buf_1
Xbfd2  ad2   0 0 vdda vdda d2    sky130_fd_sc_hd__buf_1
Xbfd3  ad3   0 0 vdda vdda d3    sky130_fd_sc_hd__buf_1
Xbfd4  ad4   0 0 vdda vdda d4    sky130_fd_sc_hd__buf_1
Xbfd5  ad5   0 0 vdda vdda d5    sky130_fd_sc_hd__buf_1
Xbfd6  ad6   0 0 vdda vdda d6    sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* VGA and its loads
* ----------------------------------------------------------------------------
Xdut   vdda 0 pd inp inn outp outn vcm ib1 ib2 ib3
+      s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5
+      d0 d1 d2 d3 d4 d5 d6 arcif_vga

* The comparator array in reset, on its own ladder, with the macro's wiring
Xflash vbias 0 pd clkc outp outn vcm iref
+      t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 arcif_flash
Xclk   0 0 0 vbias vbias clkc sky130_fd_sc_hd__clkbuf_16
Cwirep outp 0 20f
Cwiren outn 0 20f
Cwirec clkc 0 20f
Cwirev vcm  0 20f

.save v(outp) v(outn) v(inp) v(inn) v(xdut.out1p) v(xdut.out1n) v(diff) v(vcm) i(vvga)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Gain and compression at every code
* ----------------------------------------------------------------------------
let gain         = vector(13)
let comp         = vector(13)
let comp1        = vector(13)
let g1lin        = 0
let glin         = 0
let bw_mhz       = 0
let pole1_mhz    = 0
let pole2_mhz    = 0
let first0       = 0
let final0       = 0
let dac_lsb_mv   = 0
let dac_range_mv = 0
let dac_sign     = 0
let ivdda_ua     = 0
let vcm_error_mv = 0
let code         = 0
while code < 13
  alterparam code = $&code
  reset
  ac dec 20 100k 2g
  let out   = v(outp) - v(outn)
  let inner = v(xdut.out1p) - v(xdut.out1n)
  let pins  = v(inp) - v(inn)
  let const.glin = mag(out[0])
  let const.g1lin = mag(inner[0] / pins[0])
  let const.gain[code] = db(mag(out[0]))

  if code = 12
    let whole  = db(out / out[0])
    let first  = db((inner / pins) / (inner[0] / pins[0]))
    let second = db((out / inner) / (out[0] / inner[0]))
    meas ac bw    when whole=-3  fall=1
    meas ac pole1 when first=-3  fall=1
    meas ac pole2 when second=-3 fall=1
    let const.bw_mhz    = bw / 1e6
    let const.pole1_mhz = pole1 / 1e6
    let const.pole2_mhz = pole2 / 1e6
  end

  * Ramp to 1.5 times the input that gives 360 mV at the output. A DC sweep
  * is avoided because the off gain switches push its every point into gmin
  * stepping. The output lags the slow ramp equally at both crossings, so
  * the difference of the two input values is free of delay.
  let span = 0.54 / const.glin
  alterparam span = $&span
  reset
  tran 10n 2.6u 0 10n
  let swing = v(outp) - v(outn)
  let stage1 = v(xdut.out1p) - v(xdut.out1n)
  let pinst = v(inp) - v(inn)
  meas tran vhigh find v(diff) when swing=0.36  rise=1
  meas tran vlow  find v(diff) when swing=-0.36 rise=1
  meas tran shigh find stage1 when swing=0.36  rise=1
  meas tran slow  find stage1 when swing=-0.36 rise=1
  meas tran phigh find pinst when swing=0.36  rise=1
  meas tran plow  find pinst when swing=-0.36 rise=1
  let const.comp[code]  = 100 * (1 - 0.72 / ((vhigh - vlow) * const.glin))
  let const.comp1[code] = 100 * (1 - (shigh - slow) / ((phigh - plow) * const.g1lin))
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Offset DAC at code 6, referred to the stage-1 output
* ----------------------------------------------------------------------------
alterparam code = 6
alterparam dac = 0
reset
op
let const.first0 = v(xdut.out1p) - v(xdut.out1n)
let const.final0 = v(outp) - v(outn)
alterparam dac = 127
reset
op
let first127 = v(xdut.out1p) - v(xdut.out1n)
let final127 = v(outp) - v(outn)
let dac_lsb_mv   = 1000 * (first127 - const.first0) / 127
let dac_range_mv = 1000 * (first127 - const.first0) / 2
let dac_sign     = (final127 - const.final0) / abs(final127 - const.final0)
let const.dac_lsb_mv   = dac_lsb_mv
let const.dac_range_mv = dac_range_mv
let const.dac_sign     = dac_sign

* ----------------------------------------------------------------------------
* Supply current and output common mode at code 6
* ----------------------------------------------------------------------------
alterparam dac = 64
reset
tran 2n 1u 0 5n
let outcm = (v(outp) + v(outn)) / 2
meas tran ivdda   avg i(vvga) from=0.8u to=1u
meas tran vcmrep  avg v(vcm)  from=0.8u to=1u
meas tran vcmout  avg outcm   from=0.8u to=1u
let const.ivdda_ua     = -1e6 * ivdda
let const.vcm_error_mv = 1000 * (vcmrep - vcmout)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
setplot const
let gain_c0_db  = gain[0]
let gain_c1_db  = gain[1]
let gain_c2_db  = gain[2]
let gain_c3_db  = gain[3]
let gain_c4_db  = gain[4]
let gain_c5_db  = gain[5]
let gain_c6_db  = gain[6]
let gain_c7_db  = gain[7]
let gain_c8_db  = gain[8]
let gain_c9_db  = gain[9]
let gain_c10_db = gain[10]
let gain_c11_db = gain[11]
let gain_c12_db = gain[12]
let step_error_db = 0
let index = 1
while index < 13
  let error = abs(gain[index] - gain[index - 1] - 2)
  if error > step_error_db
    let step_error_db = error
  end
  let index = index + 1
end
let compression_pct     = vecmax(comp)
let compression_c0_pct  = comp[0]
let compression_c12_pct = comp[12]
* the part of it in stage 1, for diagnosis
let compression_stage1_pct = vecmax(comp1)
print gain_c0_db gain_c1_db gain_c2_db gain_c3_db gain_c4_db gain_c5_db gain_c6_db
print gain_c7_db gain_c8_db gain_c9_db gain_c10_db gain_c11_db gain_c12_db
print step_error_db bw_mhz pole1_mhz pole2_mhz
print compression_pct compression_c0_pct compression_c12_pct compression_stage1_pct
print dac_lsb_mv dac_range_mv dac_sign vcm_error_mv ivdda_ua
.endc
.end
