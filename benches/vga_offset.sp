vga_offset: input-free offset of arcif_vga at gain codes 0, 6 and 12
* ============================================================================
* vga_offset.sp  --  VGA offset at the stage-1 and the output
* ============================================================================

.param code = 6

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vvga   vdda  0 {vdd}
Vbias  vbias 0 {vdd}
Vdig   vddd  0 {vddd}
Vpd    pd    0 0

Xbias  vbias 0 pd ib1 ib2 ib3 iref arcif_bias

* ----------------------------------------------------------------------------
* Inputs at 0.8 V through 50 Ohm
* ----------------------------------------------------------------------------
Vcm    cm    0   0.8
Rinp   cm    inp 50
Rinn   cm    inn 50

* ----------------------------------------------------------------------------
* Gain code, and DAC code 64, through the macro's VDDA-side buffers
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
Vdaclo adlo  0 0
Vdachi adhi  0 {vddd}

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
Xbfd0  adlo  0 0 vdda vdda d0    sky130_fd_sc_hd__buf_1
Xbfd1  adlo  0 0 vdda vdda d1    sky130_fd_sc_hd__buf_1
Xbfd2  adlo  0 0 vdda vdda d2    sky130_fd_sc_hd__buf_1
Xbfd3  adlo  0 0 vdda vdda d3    sky130_fd_sc_hd__buf_1
Xbfd4  adlo  0 0 vdda vdda d4    sky130_fd_sc_hd__buf_1
Xbfd5  adlo  0 0 vdda vdda d5    sky130_fd_sc_hd__buf_1
Xbfd6  adhi  0 0 vdda vdda d6    sky130_fd_sc_hd__buf_1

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

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point at each code
* ----------------------------------------------------------------------------
* Each sample keeps its draw across alterparam and reset, so the three codes
* see the same devices.
let first = vector(3)
let final = vector(3)
let index = 0
foreach gain 0 6 12
  alterparam code = $gain
  reset
  op
  let const.first[const.index] = 1000 * (v(xdut.out1p) - v(xdut.out1n))
  let const.final[const.index] = 1000 * (v(outp) - v(outn))
  let const.index = const.index + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
setplot const
let out1_offset_c0_mv = first[0]
let out1_offset_mv    = first[1]
let out_offset_c0_mv  = final[0]
let out_offset_c6_mv  = final[1]
let out_offset_c12_mv = final[2]
print out1_offset_c0_mv out1_offset_mv out_offset_c0_mv out_offset_c6_mv out_offset_c12_mv
.endc
.end
