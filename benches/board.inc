* Off-chip parts and tester pins around lna_top, shared by the top-level benches.
.include ../spice/lna_top.spice

* RF FEED
* The gate coil in the 50 ohm line ahead of RFIN (Q = 30 at 900 MHz) and the
* pad with its ESD protection, which the match is designed for. A bench that
* drives RFIN with no coil still takes the pad.
.subckt rf_feed A RFIN
l1 A loss 19.8n
r1 loss RFIN 3.732
xpad RFIN rf_pad
.ends rf_feed

.subckt rf_pad RFIN
cpad RFIN 0 200f
.ends rf_pad

.param iref = 100u

* TESTER REFERENCE
* Sinks the reference current from IREF with about 0.15 V of compliance, as a
* source-measure unit does, behind the pin's 30 pF of pad, probe and cable.
.subckt tester_sink PIN VSS
.param iref=100u
b1 PIN VSS i = {iref} * (1 - exp(-max(v(PIN, VSS), 0) / 0.03))
cpin PIN VSS 30p
.ends tester_sink
