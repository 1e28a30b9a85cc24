lawake-lna dbg: lna_ref operating point
.include board.inc
.include pins_static.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en_s 0 {vdd}
ren en_s en 50
vtarget target 0 {20 * iref}

vs src 0 0
rs src in 50
xlg in rfin gate_coil
cmix rfout 0 50f

* The logic holds still here (no TRIM_CLK edge, TRIM_START low, CODE_LOAD high), so kit buffers
* drive its held outputs in place of its transistors.
xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci0 ci1 ci2 ci3 ci4
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top_held

* The DAC adds two units of the diode's current a code, so the core current is a
* straight line in the code, and two operating points place the target on it.
* The two codes around that point are then simulated, and the nearer one is
* kept, as dac_sweep does over all 32.
.control
op

let ref_ua = 1e6 * @m.xdut.xanalog.xref.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let mpj_ua = 1e6 * @m.xdut.xanalog.xref.xmpj.msky130_fd_pr__pfet_01v8_lvt[id]
let mpst_ua = 1e6 * @m.xdut.xanalog.xref.xmpst.msky130_fd_pr__pfet_01v8_lvt[id]
let mpo_ua = 1e6 * @m.xdut.xanalog.xref.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
let v_s = v(xdut.xanalog.xref.s)
let v_r1 = v(xdut.xanalog.xref.r1)
let v_sw = v(xdut.xanalog.xref.sw)
let v_va = v(xdut.xanalog.xref.va)
let v_vb = v(xdut.xanalog.xref.vb)
let v_vg = v(xdut.xanalog.xref.vg)
let v_g = v(xdut.xanalog.xref.g)
let v_top = v(xdut.xanalog.xref.top)
let v_ld = v(xdut.xanalog.xref.ld)
let v_tail = v(xdut.xanalog.xref.tail)
print ref_ua mpj_ua mpst_ua mpo_ua v_s v_r1 v_sw v_va v_vb v_vg v_g v_top v_ld v_tail
.endc
.end
