lawake-lna coil_dc: M1 against Ms as Ls's DC resistance goes from half to all of its 900 MHz loss
.include board.inc
.include pins_static.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en_s 0 {vdd}
ren en_s en 50

vs src 0 0
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

* MACRO WITH THE SEARCH'S PINS
* lna_top_held with BUSY and HALF brought out, so that the sense switches can close
* as in a search.
.subckt coil_top VDD VDDD VSS RFIN RFOUT EN IREF CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ BUSY_IN HALF_IN
xanalog VDD VSS RFIN RFOUT S1 EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 HALF BUSY LATCH CMP lna_analog
xdegen S1 VSS lna_degen
xcode0 CODE_IN0 VSS VSS VDDD VDDD CODE0 sky130_fd_sc_hd__buf_1
xcode1 CODE_IN1 VSS VSS VDDD VDDD CODE1 sky130_fd_sc_hd__buf_1
xcode2 CODE_IN2 VSS VSS VDDD VDDD CODE2 sky130_fd_sc_hd__buf_1
xcode3 CODE_IN3 VSS VSS VDDD VDDD CODE3 sky130_fd_sc_hd__buf_1
xcode4 CODE_IN4 VSS VSS VDDD VDDD CODE4 sky130_fd_sc_hd__buf_1
xbusy BUSY_IN VSS VSS VDDD VDDD BUSY sky130_fd_sc_hd__buf_1
xhalf HALF_IN VSS VSS VDDD VDDD HALF sky130_fd_sc_hd__buf_1
xlatch VSS VSS VSS VDDD VDDD LATCH sky130_fd_sc_hd__buf_1
.ends coil_top

vbusy busy_s 0 0
rbusy busy_s busy 50
vhalf half_s 0 {vddd}
rhalf half_s half 50
xsink iref 0 tester_sink iref={iref}

xdut vdd vddd 0 rfin rfout en iref ci0 ci1 ci2 ci3 ci4 busy half coil_top

* LOSS OF THE COIL MODEL
* A second coil, driven alone, gives the 900 MHz loss at which the DC resistance is
* set.
iprobe 0 probe dc 0 ac 1
xprobe probe 0 lna_degen

* The code is searched at the nominal DC resistance with the sense switches open and
* the half cell on, as in operation.
.include dc_trim.inc

* SEARCH STATE AT BOTH ENDS
* Sense switches closed, fast-start held and the half cell off, as the comparator sees
* M1's copy Ms. The search makes Ms carry twice IREF, so M1's current over Ms's is the
* trimmed current, and any move of it with the coil's DC resistance is an error that
* no code can correct. reset drops every alter, so the pins are set again each time.
.control
let b0 = v(ci0_s)
let b1 = v(ci1_s)
let b2 = v(ci2_s)
let b3 = v(ci3_s)
let b4 = v(ci4_s)
set bits = ( "$&b0" "$&b1" "$&b2" "$&b3" "$&b4" )
ac lin 1 900e6 900e6
let loss = real(v(probe))
set loss = "$&loss"
echo "coil loss at 900 MHz: $loss ohm"
foreach halves 1 2
  let resistance = $halves * $loss / 2
  set resistance = "$&resistance"
  alterparam ls_dc_ohm = $resistance
  reset
  alter vci0 dc = $bits[1]
  alter vci1 dc = $bits[2]
  alter vci2 dc = $bits[3]
  alter vci3 dc = $bits[4]
  alter vci4 dc = $bits[5]
  alter vbusy dc = $high
  alter vhalf dc = 0
  op
  let m1 = @r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i]
  let ms = abs(@r.xdut.xanalog.xcomp.xrr2.rbody[i])
  let ratio = m1 / ms
  set ratio_$halves = "$&ratio"
  echo "dc resistance $resistance ohm: M1 $&m1 A, Ms $&ms A, ratio $&ratio"
end
let ratio_shift_pct = 100 * ($ratio_2 / $ratio_1 - 1)
print ratio_shift_pct
.endc
.end
