* Photodiode and bench fixture

* dark saturation current for 1.0 nA at 0.30 V and 27 C
.param isdark = {1n / (exp(0.30 / (1.380649e-23 * 300.15 / 1.602176634e-19)) - 1)}

* Photodiode: photocurrent, dark diode and series resistance. The
* photocurrent in amperes is 1e-9 times the voltage on IPH. The dark
* diode passes 1.0 nA at 0.30 V and 27 C, with no junction capacitance.
.subckt photodiode VIN IPH
bph 0 anode i = 1e-9 * v(IPH)
ddark anode 0 dark
rseries anode VIN 1k
.model dark d is={isdark} n=1 eg=1.12 xti=3 cjo=0 tnom=27
.ends

* Bench servo on the photocurrent. Until the hold it is a Norton source
* toward TARGET with v(GAIN) nA/V around v(BASE) nA plus the dark current
* at TARGET, with an integral term of three PERIODs that takes out its
* offset, and it averages its own output while WINDOW is high and HOLD is
* low. Once HOLD rises it blends over one PERIOD (in seconds) into that
* average, which then stays constant. IPH carries the photocurrent in nA.
.subckt servo VIN TARGET WINDOW HOLD PERIOD BASE GAIN IPH
* dark current in nA at TARGET and the run's temperature, as the diode model
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)
bdark dark 0 v = 1e9 * {isdark} * pwr((temper + 273.15) / 300.15, 3) * exp(1.12 / v(thermal) * ((temper + 273.15) / 300.15 - 1)) * (exp(v(TARGET) / v(thermal)) - 1)
bintegral 0 integral i = v(GAIN) * (v(TARGET) - v(VIN)) * (1 - v(HOLD)) / (3 * v(PERIOD))
cintegral integral 0 1
bservo servo 0 v = v(dark) + v(BASE) + v(integral) + v(GAIN) * (v(TARGET) - v(VIN))
bsum 0 sum i = v(servo) * (v(WINDOW) - v(HOLD))
csum sum 0 1
bspan 0 span i = v(WINDOW) - v(HOLD)
cspan span 0 1
bweight 0 weight i = v(HOLD) / v(PERIOD)
cweight weight 0 1
biph IPH 0 v = (1 - min(1, v(weight))) * v(servo) + min(1, v(weight)) * v(sum) / max(v(span), 1e-12)
.ic v(sum)=0 v(span)=0 v(weight)=0 v(integral)=0
.ends

* Ring period counter. DONE rises to 1 at the rising edge of PHASE (a share
* of VIN) that ends the PERIODS-th whole period after the first one, and
* stays high, with an edge of EDGE seconds. Digital dividers count without
* adding stiffness to the run.
.subckt period_count PHASE DONE PERIODS=1 EDGE=1n
aedge [PHASE] [edge] threshold
adivide edge count divider
alevel [count] [DONE] level
.model threshold adc_bridge(in_low=0.4 in_high=0.6)
.model divider d_fdiv(div_factor={PERIODS + 1001} high_cycles=1000 i_count=1001)
.model level dac_bridge(out_low=0 out_high=1 t_rise={EDGE} t_fall={EDGE})
.ends

* Load sink: constant above 0.1 V, falling linearly to zero at 0 V
.subckt load_sink VHIGH VSS ILOAD={0}
bsink VHIGH VSS i = {ILOAD} * min(1, max(v(VHIGH, VSS), 0) / 0.1)
.ends
