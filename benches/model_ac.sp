lawake-lna model fit: tank, core, input network, noise and code sweep at one corner
.include board.inc
.include pins_static.inc
.include dc_trim.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* WHOLE CHAIN
* As the ac and noise benches, for the gain that the model must predict and for .noise.
vs src 0 dc 0 ac 2
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f
ven en_s 0 {vdd}
ren en_s en 50
xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci0 ci1 ci2 ci3 ci4
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top_held

* TANK ALONE
* The tank on its mixer load, fed the core's DC current by a probe that also injects
* the AC test current.
vtank tank_vdd 0 {vdd}
xtank_alone tank_vdd tank_out lna_tank
cmix_tank tank_out 0 50f
itank tank_out 0 dc 2m ac 1

* CORE IN ITS BIAS
* The analog blocks without the tank. The output is held at the tank's DC level by
* vhold, whose current is the core's short-circuit output current, and the input
* sees the source, the gate coil and the feed as in the whole chain.
.subckt model_core VDD VSS RFIN RFOUT EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 HALF BUSY LATCH CMP
xfeed VSS RFIN GIN BIAS ENB lna_feed
rgate GIN G {m1_gate_ohm}
xcore VSS G S1 RFOUT VCAS BIAS SNS FS BOOST lna_core
xdegen S1 VSS lna_degen
xref VDD VSS ENI IU ICAS READY lna_ref
xcasc VDD VSS ICAS ENI VCAS lna_casc
xdac VDD VSS IU CODE0 CODE1 CODE2 CODE3 CODE4 HALF BOOST ENI BIAS lna_dac
xwake VDD VSS EN READY BUSY VCAS ICAS BIAS ENI ENB FS BOOST lna_wake
xcomp VDD VSS LATCH BUSY SNS IREF CMP lna_comp
cw_bias BIAS VSS 45f
cw_sns SNS VSS 20f
cw_vcas VCAS VSS 40f
cw_icas ICAS VSS 30f
cw_iref IREF VSS 40f
cw_fs FS VSS 30f
cw_boost BOOST VSS 40f
cw_eni ENI VSS 40f
cw_enb ENB VSS 30f
cw_latch LATCH VSS 20f
cw_cmp CMP VSS 20f
cw_half HALF VSS 30f
cw_busy BUSY VSS 30f
cw_code0 CODE0 VSS 30f
cw_code1 CODE1 VSS 30f
cw_code2 CODE2 VSS 30f
cw_code3 CODE3 VSS 30f
cw_code4 CODE4 VSS 30f
.ends model_core

vsf fsrc 0 dc 0 ac 1
rsf fsrc fin 50
xlgf fin frfin rf_feed
vhold fout 0 dc {vdd} ac 0
xfix vdd 0 frfin fout fen firef fc0 fc1 fc2 fc3 fc4 fhalf fbusy flatch fcmp model_core

* fixture pins, each through 50 ohm
vfen fen_s 0 {vdd}
rfen fen_s fen 50
vfhalf fhalf_s 0 {vddd}
rfhalf fhalf_s fhalf 50
vfbusy fbusy_s 0 0
rfbusy fbusy_s fbusy 50
vflatch flatch_s 0 dc 0 pwl(0 0 1 0)
rflatch flatch_s flatch 50
* The code pins follow vcode, whose value in volts is the code, so that a DC sweep
* runs through the codes from one operating point to the next.
vcode fcode 0 dc 0 pwl(0 0 1 0)
bfc0 fc0_s 0 v = {vddd} * (floor(v(fcode) + 0.5) - 2 * floor(floor(v(fcode) + 0.5) / 2))
bfc1 fc1_s 0 v = {vddd} * (floor((v(fcode) + 0.5) / 2) - 2 * floor((v(fcode) + 0.5) / 4))
bfc2 fc2_s 0 v = {vddd} * (floor((v(fcode) + 0.5) / 4) - 2 * floor((v(fcode) + 0.5) / 8))
bfc3 fc3_s 0 v = {vddd} * (floor((v(fcode) + 0.5) / 8) - 2 * floor((v(fcode) + 0.5) / 16))
bfc4 fc4_s 0 v = {vddd} * (floor((v(fcode) + 0.5) / 16) - 2 * floor((v(fcode) + 0.5) / 32))
rfc0 fc0_s fc0 50
rfc1 fc1_s fc1 50
rfc2 fc2_s fc2 50
rfc3 fc3_s fc3 50
rfc4 fc4_s fc4 50

* The tester's 100 uA is switched on for the sense drops alone. A sink with
* compliance on the open pin made every other operating point twice as slow.
ifiref firef 0 dc 0
cfpin firef 0 30p

.control
set wr_singlescale
set wr_vecnames
let high = v(vddd)
set high = "$&high"
let vout = v(rfout)
set vout = "$&vout"
let core_dc = (@r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i])
set core_dc = "$&core_dc"
echo "fit dc_code $code"
echo "fit core $core_dc"

* CODE SWEEP
* Codes 1, 6, 11, 16, 21, 26 and 31, which set every bit both ways, with the half
* cell off. Each point costs an operating point of seconds, so the sweep is not
* run through all 32 codes.
alter vfhalf dc = 0
dc vcode 1 31 5
let sweep = -i(vhold)
wrdata model_code.txt sweep

* DC CODE
* Sense drops as the search sees them: sense switches closed, the half cell off and
* the tester's 100 uA drawn from the pin.
alter vcode dc = $code
alter vfbusy dc = $high
alter ifiref dc = 100e-6
op
let core = -i(vhold)
let sense_drop = v(vdd) - v(xfix.sns)
let reference_drop = v(vdd) - v(firef)
echo "fit sense $&core 100e-6 $&sense_drop $&reference_drop"
set half_off = "$&core"

* half cell on, as in operation
alter vfbusy dc = 0
alter ifiref dc = 0
alter vfhalf dc = $high
op
let half_on = -i(vhold)
echo "fit half $half_off $&half_on"

* The AC runs hold the fixture's output at the tank's DC level in the whole chain.
alter vhold dc = $vout
alter itank dc = $core_dc

* INPUT NETWORK, CORE GM, TANK AND WHOLE CHAIN
ac lin 31 750e6 1050e6
let vgs = v(xfix.g) - v(xfix.s1)
let id = -i(vhold)
let ztank = -v(tank_out)
let chain = v(rfout) / 2
let vgs_re = real(vgs)
let vgs_im = imag(vgs)
let id_re = real(id)
let id_im = imag(id)
let ztank_re = real(ztank)
let ztank_im = imag(ztank)
let chain_re = real(chain)
let chain_im = imag(chain)
wrdata model_ac.txt vgs_re vgs_im id_re id_im ztank_re ztank_im chain_re chain_im

* CORE OUTPUT ADMITTANCE
alter vsf acmag = 0
alter vs acmag = 0
alter vhold acmag = 1
ac lin 31 750e6 1050e6
let yout = -i(vhold)
let yout_re = real(yout)
let yout_im = imag(yout)
wrdata model_yout.txt yout_re yout_im

* GAIN AGAINST CURRENT
* Four codes either side of the DC code, for the exponent of the transconductance from
* the source's open-circuit voltage in the core current. The input match moves with gm,
* so this exponent is well below that of gm alone.
alter vhold acmag = 0
alter vsf acmag = 1
foreach step -4 4
  let trial = $code + $step
  if trial < 0
    let trial = 0
  end
  if trial > 31
    let trial = 31
  end
  alter vcode dc = trial
  op
  let current = -i(vhold)
  set current = "$&current"
  ac lin 1 900e6 900e6
  let transfer = abs(i(vhold))
  echo "fit transfer $current $&transfer"
end

* NOISE OF THE WHOLE CHAIN
alter vs acmag = 2
noise v(rfout) vs lin 21 800e6 1000e6
setplot previous
wrdata model_noise.txt inoise_spectrum

* COMPARATOR DECISION
* Three decisions as the search makes them, three codes below, above and below the
* DC code, so that the second and third each move CMP whatever state the output latch
* took in the operating point. Every LATCH pulse is 20 ns long and rises 100 ns after
* its code step, as in the search, because the sense drop settles slowly at ss_cold.
* Steps are held to 0.1 ns: at 0.5 ns the latch missed a decision at tt with three
* codes of overdrive.
let below = $code - 3
let above = $code + 3
set below = "$&below"
set above = "$&above"
alter vfhalf dc = 0
alter vfbusy dc = $high
alter ifiref dc = 100e-6
alter @vcode[pwl] = [ 0 $below 60n $below 60.5n $above 200n $above 200.5n $below ]
alter @vflatch[pwl] = [ 0 0 20n 0 20.2n $high 40n $high 40.2n 0 160n 0 160.2n $high 180n $high 180.2n 0 300n 0 300.2n $high 320n $high 320.2n 0 ]
save v(flatch) v(fcmp)
tran 0.05n 325n 0 0.1n
wrdata model_decide.txt v(flatch) v(fcmp)
echo "fit done"
.endc
.end
