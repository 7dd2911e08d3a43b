* Photodiode and bench fixture

* Photodiode: photocurrent, dark diode and series resistance. The
* photocurrent in amperes is 1e-9 times the voltage on IPH. The dark
* diode passes 1.0 nA at 0.30 V and 27 C, with no junction capacitance.
.subckt photodiode VIN IPH
.param isdark = {1n / (exp(0.30 / (1.380649e-23 * 300.15 / 1.602176634e-19)) - 1)}
bph 0 anode i = 1e-9 * v(IPH)
ddark anode 0 dark
rseries anode VIN 1k
.model dark d is={isdark} n=1 eg=1.12 xti=3 cjo=0 tnom=27
.ends

* Bench servo on the photocurrent. While HOLD is low it acts as a stiff
* Norton source toward TARGET (100 kOhm), and IPH follows it. While HOLD
* is high the photocurrent is the constant on HELD (in nA), which the
* deck sets from the average IPH over whole ring periods before the hold.
.subckt servo VIN TARGET HOLD HELD IPH
biph IPH 0 v = v(HOLD) > 0.5 ? v(HELD) : 1e4 * (v(TARGET) - v(VIN))
.ends

* Ring period counter. COUNT rises by one for every full swing of PHASE
* between 0 and TARGET, so runs stop after a count of periods.
.subckt period_counter PHASE TARGET COUNT
bfollow follow 0 v = v(PHASE)
vslope follow slope 0
cslope slope 0 1p
bcount 0 COUNT i = 1e12 * abs(i(vslope)) / (2 * v(TARGET))
ccount COUNT 0 1
.ends

* Load sink: constant above 0.1 V, falling linearly to zero at 0 V
.subckt load_sink VHIGH VSS ILOAD={0}
bsink VHIGH VSS i = {ILOAD} * min(1, max(v(VHIGH, VSS), 0) / 0.1)
.ends
