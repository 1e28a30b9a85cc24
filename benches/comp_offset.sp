lna_comp threshold: the replica current ramped up and down across Rs2 / Rs1 times IREF
.include ../build/xschem/lna_comp.spice
.param inom = 800u
.param resistor_ratio = 8

vdd vdd 0 {vdd}

* LATCH AND SENSE ENABLE
* LATCH as the search drives it, high for 100 ns in every 200 ns.
vlatch latchs 0 pulse(0 {vdd} 2u 1n 1n 99n 200n)
rlatch latchs latch 1k
ven ens 0 pwl(0 0 20n 0 21n {vdd})
ren ens sns_en 1k

* BENCH CURRENT SINKS
* 10 compares at -2 %, 40 up to +2 %, 10 at +2 % and 40 back down, 0.1 % a compare.
isns sns 0 pwl(0 0 20n 0 30n {inom*0.98} 4u {inom*0.98} 12u {inom*1.02} 14u {inom*1.02} 22u {inom*0.98})
iref iref 0 pwl(0 0 20n 0 30n {inom / resistor_ratio})

xcomp vdd 0 latch sns_en sns iref cmp lna_comp

* PIN AND LOGIC LOADS
csns sns 0 150f
ciref iref 0 30p
cw_cmp cmp 0 20f
xload cmp 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* The latch regenerates within one step where the step is long, and then decides on
* the wrong side. Steps of 0.2 ns still turned decisions around, so the whole ramp
* runs on steps of at most 0.1 ns.
tran 0.05n 22.2u 0 0.1n

* DECISIONS
* CMP is read just before LATCH falls. The threshold is the mean of the levels at the
* last change of each ramp, and each ramp must change CMP exactly once.
let level = v(vdd)[0] / 2
let k = 0
let up = -1
let down = -1
let previous = -1
let comp_changes = 0
while k < 100
  let t = 2e-6 + k * 200e-9 + 98e-9
  meas tran out_now find v(cmp) at=$&t
  let decision = out_now gt level
  if k ge 5 and decision ne previous
    let comp_changes = comp_changes + 1
    if k lt 60
      let up = k
    else
      let down = k
    end
  end
  let previous = decision
  let k = k + 1
end
let up_pct = -2 + 4 * ((up - 0.5) * 0.2 + 0.098 - 2) / 8
let down_pct = 2 - 4 * ((down - 0.5) * 0.2 + 0.098 - 12) / 8
let comp_threshold_pct = (up_pct + down_pct) / 2
let comp_hysteresis_pct = down_pct - up_pct
print comp_changes comp_threshold_pct comp_hysteresis_pct
.endc
.end
