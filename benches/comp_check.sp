lna_comp decisions at plus and minus 1 percent of eight times IREF
.include ../build/xschem/lna_comp.spice
.param step = 0.01
.param inom = 800u

* SUPPLIES
vdd vdd 0 {vdd}

* LATCH AND SENSE ENABLE
* LATCH as the search drives it from the 10 MHz TRIM_CLK: high for 100 ns in every 200 ns.
* The first compare waits 1.6 us, as the search does, for the tester pin to settle.
.param first = 1600n
vlatch latchs 0 pulse(0 {vdd} {first} 1n 1n 99n 200n)
rlatch latchs latch 1k
ven ens 0 pwl(0 0 20n 0 21n {vdd})
ren ens sns_en 1k

* BENCH CURRENT SINKS
* Replica above, below, below, above, above, below, above, below, then nominal.
* Each level changes as LATCH falls, where the search steps the DAC.
.param ihi = {inom*(1+step)}
.param ilo = {inom*(1-step)}
isns sns 0 pwl(0 0 20n 0 30n {ihi} {first+100n} {ihi} {first+101n} {ilo} {first+500n} {ilo}
+ {first+501n} {ihi} {first+900n} {ihi} {first+901n} {ilo} {first+1100n} {ilo} {first+1101n} {ihi}
+ {first+1300n} {ihi} {first+1301n} {ilo} {first+1500n} {ilo} {first+1501n} {inom})
iref iref 0 pwl(0 0 20n 0 30n {inom/8})

xcomp vdd 0 latch sns_en sns iref cmp lna_comp

* PIN LOADS
csns sns 0 150f
ciref iref 0 30p

* LOGIC LOAD
cw_cmp cmp 0 20f
xload cmp 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
tran 0.1n 3250n

* DECISIONS
* CMP is read just before LATCH falls, where the search samples it.
meas tran level find v(vdd) at=1n
compose expected values 1 0 0 1 1 0 1 0
let wrong_decisions = 0
let k = 0
while k < 8
  let t = 1695e-9 + k * 200e-9
  let out_now = -1
  meas tran out_now find v(cmp) at=$&t
  let decision = out_now gt level / 2
  if out_now lt -0.5
    let wrong_decisions = wrong_decisions + 1
    echo "decision $&k not read"
  end
  if out_now gt -0.5 and decision ne expected[k]
    let wrong_decisions = wrong_decisions + 1
    echo "decision $&k wrong: $&decision"
  end
  let k = k + 1
end
print wrong_decisions

* SENSE DROPS AT NOMINAL
let across_rs1 = v(xcomp.replica_top) - v(sns)
let across_rs2 = v(xcomp.reference_top) - v(iref)
meas tran drop_sns find across_rs1 at=3240n
meas tran drop_iref find across_rs2 at=3240n
let drop_sns_mv = drop_sns * 1000
let drop_iref_mv = drop_iref * 1000
print drop_sns_mv drop_iref_mv
.endc
.end
