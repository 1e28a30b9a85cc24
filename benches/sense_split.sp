lawake-lna sense_split: the parts of the trim that the search cannot see, at the code it finds at DC
.include board.inc

* Device currents are read by their schematic names, so this bench runs with --schematic.
* The parameters follow the schematics (M1 is ten units, the DAC's diode 40 units) and
* can be set with --at for another circuit.
.param ms_units = 4
.param mr_units = 1
.param resistor_ratio = 8
.param fixed_units = 94
.csparam iref_a = {iref}
.csparam ms_units = {ms_units}
.csparam mr_units = {mr_units}
.csparam resistor_ratio = {resistor_ratio}
.csparam fixed_units = {fixed_units}

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vs src 0 0
rs src in 50
xlg in rfin gate_coil
cmix rfout 0 50f
ven en_s 0 {vdd}
ren en_s en 50
xsink iref 0 tester_sink iref={iref}

* LOGIC PINS
* As a search holds them: sense switches closed and the fast-start switch held (BUSY
* high), the half cell off, the comparator in reset.
xanalog vdd 0 rfin rfout s1 en iref code0 code1 code2 code3 code4 half busy latch cmp lna_analog
xdegen s1 0 lna_degen
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vhalf half 0 dc 0
vbusy busy 0 dc {vddd}
vlatch latch 0 dc 0

.control
op
let logic = v(vddd)
set logic = "$&logic"

* SEARCH AT DC
* Each trial from 16 down is cleared where the replica drop is above the reference
* drop, as the system bench's DC search does. The highest level of lna_ref's start-up
* node S over the trials shows an operating point in the start-up's second state.
set code = 0
set start = 0
foreach bit 16 8 4 2 1 0
  let trial = $code + $bit
  set trial = "$&trial"
  let b0 = $logic * ($trial % 2)
  let b1 = $logic * (floor($trial / 2) % 2)
  let b2 = $logic * (floor($trial / 4) % 2)
  let b3 = $logic * (floor($trial / 8) % 2)
  let b4 = $logic * (floor($trial / 16) % 2)
  alter vcode0 dc = $&b0
  alter vcode1 dc = $&b1
  alter vcode2 dc = $&b2
  alter vcode3 dc = $&b3
  alter vcode4 dc = $&b4
  op
  let replica = v(xanalog.xcomp.replica_top) - v(xanalog.sns)
  let reference = v(xanalog.xcomp.reference_top) - v(iref)
  if v(xanalog.xref.s) > $start
    let start_v = v(xanalog.xref.s)
    set start = "$&start_v"
  end
  if $bit > 0
    if replica <= reference
      set code = $trial
    end
  end
end

* PARTS AT THE CODE FOUND
* The last pass of the loop left the operating point at that code.
let core = @r.xdegen.rloss[i]
let sense = @m.xanalog.xcore.xms.msky130_fd_pr__nfet_01v8[id]
let replica = @m.xanalog.xcore.xmr.msky130_fd_pr__nfet_01v8[id]
let unit = @m.xanalog.xdac.xmd.msky130_fd_pr__pfet_01v8[id]
let rs1 = (v(xanalog.xcomp.replica_top) - v(xanalog.sns)) / sense
let rs2 = (v(xanalog.xcomp.reference_top) - v(iref)) / iref_a
let search_code = $code
let core_ma = 1e3 * core
let ms_ratio_pct = 100 * (core * ms_units / (10 * sense) - 1)
let mr_ratio_pct = 100 * (core * mr_units / (10 * replica) - 1)
let dac_ratio_pct = 100 * (replica * 40 / (unit * (fixed_units + 2 * search_code)) - 1)
let rs_ratio_pct = 100 * (rs2 / (resistor_ratio * rs1) - 1)
let threshold_pct = 100 * ((core / sense) * (rs2 / rs1) * ms_units / (10 * resistor_ratio) - 1)
let start_v = $start
print search_code core_ma ms_ratio_pct mr_ratio_pct dac_ratio_pct rs_ratio_pct threshold_pct start_v
.endc
.end
