lawake-lna dac_code: the code nearest 20 x IREF from a straight line through codes 0 and 31
.include board.inc
.include pins_static.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en_s 0 {vdd}
ren en_s en 50
vtarget target 0 {20 * iref}

vs src 0 0
rs src in 50
xlg in rfin rf_feed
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

* STAGES AT CODE 16
* The core is the extracted layout, whose devices carry Magic's names, so the DAC and
* the replica mirror are taken together: the core current per microampere of IU.
let ref_ua = 1e6 * @m.xdut.xanalog.xref.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let amp_offset_mv = 1e3 * (v(xdut.xanalog.xref.va) - v(xdut.xanalog.xref.vb))
let copy_pct = 100 * (@m.xdut.xanalog.xref.xmpo.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xanalog.xref.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] - 1)
let iu_ua = 1e6 * @m.xdut.xanalog.xdac.xmd.msky130_fd_pr__pfet_01v8[id]
let mirror_pct = 100 * (iu_ua / (8 * ref_ua * (1 + copy_pct / 100)) - 1)
let core16_ma = 1e3 * (@r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i])
let core_per_iu = 1e3 * core16_ma / iu_ua
print ref_ua amp_offset_mv copy_pct iu_ua mirror_pct core16_ma core_per_iu

* The start-up's node S is near 0 V once the start-up has let go. An operating point of a
* later code fell into the start-up's second state in one sample (S at 0.82 V, the core
* current 30 % low), so the highest S over every operating point is kept.
let start_v = v(xdut.xanalog.xref.s)
set start = "$&start_v"

let high = v(vddd)
set high = "$&high"
let target = v(target)
set target = "$&target"

* LINE THROUGH CODES 0 AND 31
alter vci4 dc = 0
op
let core = (@r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i])
set low = "$&core"
if v(xdut.xanalog.xref.s) > $start
  let start_v = v(xdut.xanalog.xref.s)
  set start = "$&start_v"
end
alter vci0 dc = $high
alter vci1 dc = $high
alter vci2 dc = $high
alter vci3 dc = $high
alter vci4 dc = $high
op
let core = (@r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i])
set top = "$&core"
if v(xdut.xanalog.xref.s) > $start
  let start_v = v(xdut.xanalog.xref.s)
  set start = "$&start_v"
end
let fit = 31 * ($target - $low) / ($top - $low)
set fit = "$&fit"
let below = floor(fit)
if below < 0
  let below = 0
end
if below > 30
  let below = 30
end
set below = "$&below"

* NEARER OF THE TWO CODES AROUND IT
set best = -1
set error = 1
let above = $below + 1
set above = "$&above"
foreach trial $below $above
  let b0 = $high * ($trial % 2)
  let b1 = $high * (floor($trial / 2) % 2)
  let b2 = $high * (floor($trial / 4) % 2)
  let b3 = $high * (floor($trial / 8) % 2)
  let b4 = $high * (floor($trial / 16) % 2)
  alter vci0 dc = $&b0
  alter vci1 dc = $&b1
  alter vci2 dc = $&b2
  alter vci3 dc = $&b3
  alter vci4 dc = $&b4
  op
  let core = (@r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i])
  if v(xdut.xanalog.xref.s) > $start
    let start_v = v(xdut.xanalog.xref.s)
    set start = "$&start_v"
  end
  let miss = abs(core - $target) / $target
  echo "code $trial core_ma $&core"
  if miss < $error
    set error = "$&miss"
    set best = $trial
  end
end
let code_fit = $fit
let dac_code = $best
let dac_error_pct = 100 * $error
let start_v = $start
print code_fit dac_code dac_error_pct start_v
.endc
.end
