lawake-lna core_noise: input-referred noise of the drawn core in its RF surroundings
.include board.inc
.include ../build/xschem/lna_feed.spice
.include ../build/xschem/lna_degen.spice
.include ../build/xschem/lna_tank.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* RF SOURCE AND LOAD
vs src 0 dc 0 ac 1
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

* CORE AND ITS RF SURROUNDINGS
xfeed 0 rfin gin bias enb lna_feed
rgate gin g {m1_gate_ohm}
xcore 0 g s1 rfout vcas bias sns fs boost lna_core
xdegen s1 0 lna_degen
xtank vdd rfout lna_tank

* BIAS FROM THE BENCH
* The DAC's output is a high-impedance PMOS source, so BIAS is fed from a
* Thevenin source behind 50 kohm, set below so that M1 carries 2.0 mA. VCAS
* stands in for lna_casc: about 1.1 V at every corner, behind 2 kohm and its
* bypass MIM. The sense switch is open, so SNS sees only its leakage.
vbias bias_s 0 10.7
rbias bias_s bias 50k
vcas vcas_s 0 1.1
rcas vcas_s vcas 2k
xcb vcas 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mf=1 m=1
venb enb_s 0 0
renb enb_s enb 50
vfs fs_s 0 0
rfs fs_s fs 50
vboost boost_s 0 0
rboost boost_s boost 50
rsns sns 0 1meg
rvddd vddd 0 1meg

.control
op
repeat 3
  let source = v(bias) + (v(bias_s) - v(bias)) * 2e-3 / (@r.xtank.rloss[i] + @r.xtank.xrdeq.rbody[i])
  alter vbias dc = $&source
  op
end
let core_ma = 1e3 * (@r.xtank.rloss[i] + @r.xtank.xrdeq.rbody[i])
print core_ma
noise v(rfout) vs lin 21 800e6 1000e6
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
