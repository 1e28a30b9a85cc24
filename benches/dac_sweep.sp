lawake-lna dac_sweep: core current at every code, and the code nearest 20 x IREF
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

* The search compares Ms with 2 x IREF, and M1 is ten times Ms, so the code that
* a search should find is the one whose core current lies nearest 20 x IREF.
.control
op
let high = v(vddd)
set high = "$&high"
let target = v(target)
set target = "$&target"
set best = -1
set error = 1
foreach trial 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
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
  let miss = abs(core - $target) / $target
  echo "code $trial core_ma $&core"
  if miss < $error
    set error = "$&miss"
    set best = $trial
  end
end
let sweep_code = $best
let sweep_error_pct = 100 * $error
print sweep_code sweep_error_pct
.endc
.end
