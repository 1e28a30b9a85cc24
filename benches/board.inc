* Off-chip parts and tester pins around lna_top, shared by the top-level benches.
.include ../spice/lna_top.spice

* GATE COIL
* 22 nH at Q = 30 (900 MHz), in the 50 ohm line ahead of RFIN
.subckt gate_coil A B
l1 A loss 22n
r1 loss B 4.147
.ends gate_coil

.param iref = 100u

* TESTER REFERENCE
* Sinks the reference current from IREF with about 0.15 V of compliance, as a
* source-measure unit does, behind the pin's 30 pF of pad, probe and cable.
.subckt tester_sink PIN VSS
.param iref=100u
b1 PIN VSS i = {iref} * (1 - exp(-max(v(PIN, VSS), 0) / 0.03))
cpin PIN VSS 30p
.ends tester_sink
