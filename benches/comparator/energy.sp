* Comparator energy per decision: supply and clock energy over four decisions of alternating sign
.param vcm=0.9 vin=1m reset=2.5n window=2.5n edge=50p load=5f
.param period={reset+window}

Vdd vdd 0 {vdd}
Vss vss 0 0

* one warm-up decision, then +vin, -vin, +vin, -vin, the input changing in the middle of each reset
Vclk clk 0 PULSE(0 {vdd} {reset} {edge} {edge} {window-edge} {period})
Vinp inp 0 PWL(0 {vcm-vin/2} {period+reset/2} {vcm-vin/2} {period+reset/2+edge} {vcm+vin/2}
+ {2*period+reset/2} {vcm+vin/2} {2*period+reset/2+edge} {vcm-vin/2}
+ {3*period+reset/2} {vcm-vin/2} {3*period+reset/2+edge} {vcm+vin/2}
+ {4*period+reset/2} {vcm+vin/2} {4*period+reset/2+edge} {vcm-vin/2})
Vinn inn 0 PWL(0 {vcm+vin/2} {period+reset/2} {vcm+vin/2} {period+reset/2+edge} {vcm-vin/2}
+ {2*period+reset/2} {vcm-vin/2} {2*period+reset/2+edge} {vcm+vin/2}
+ {3*period+reset/2} {vcm+vin/2} {3*period+reset/2+edge} {vcm-vin/2}
+ {4*period+reset/2} {vcm-vin/2} {4*period+reset/2+edge} {vcm+vin/2})

Xdut inp inn clk outp outn vdd vss comparator
Cp outp 0 {load}
Cn outn 0 {load}

* the four decisions run from the first reset after the warm-up to the end of the fifth period
Vstart start 0 {period}
Vstop stop 0 {5*period}

* A clock driver draws from VDD what it delivers while it is high, and nothing while it is low; the ideal
* source would count the charge that returns on the falling edge against it, so only the high phase counts.
Vhigh high 0 PULSE(0 1 {reset} 1p 1p {window-1p} {period})

.control
set num_threads=1
op
set start = "$&v(start)"
set stop = "$&v(stop)"
tran 10p $stop
let supply = -v(vdd) * i(vdd)
let clock = -v(vdd) * i(vclk) * v(high)
meas tran supply_j integ supply from=$start to=$stop
meas tran clock_j integ clock from=$start to=$stop
let decision_fj = (supply_j + clock_j) / 4 * 1e15
let clock_fj = clock_j / 4 * 1e15
print decision_fj clock_fj
.endc
.end
