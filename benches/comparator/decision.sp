* Comparator decision time: a warm-up decision at -vin, then +vin and -vin at VCM, and +vin once more
.param vcm=0.9 vin=1m reset=2.5n window=4n edge=50p load=5f
.param period={reset+window}

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock low for the reset, high for the decision; the input changes in the middle of each reset
Vclk clk 0 PULSE(0 {vdd} {reset} {edge} {edge} {window-edge} {period})
Vinp inp 0 PWL(0 {vcm-vin/2} {period+reset/2} {vcm-vin/2} {period+reset/2+edge} {vcm+vin/2}
+ {2*period+reset/2} {vcm+vin/2} {2*period+reset/2+edge} {vcm-vin/2}
+ {3*period+reset/2} {vcm-vin/2} {3*period+reset/2+edge} {vcm+vin/2})
Vinn inn 0 PWL(0 {vcm+vin/2} {period+reset/2} {vcm+vin/2} {period+reset/2+edge} {vcm-vin/2}
+ {2*period+reset/2} {vcm-vin/2} {2*period+reset/2+edge} {vcm+vin/2}
+ {3*period+reset/2} {vcm+vin/2} {3*period+reset/2+edge} {vcm-vin/2})

Xdut inp inn clk outp outn vdd vss comparator
Cp outp 0 {load}
Cn outn 0 {load}

* Levels and times for the control block, which cannot read parameters. The last decision only gives a
* comparator with swapped inputs an OUTN edge to find after the negative decision, so that its bench reports
* the swap rather than a failed measure.
Vhalf half 0 {vdd/2}
Vlow low 0 {vdd/10}
Vstop stop 0 {4*period}
Vpositive positive 0 {period+reset}
Vnegative negative 0 {2*period+reset}
Vwindow length 0 {window}

.control
set num_threads=1
op
set half = "$&v(half)"
set low = "$&v(low)"
set stop = "$&v(stop)"
set positive = "$&v(positive)"
set negative = "$&v(negative)"
set window = "$&v(length)"
tran 10p $stop
let positive_end = $positive + $window
let negative_end = $negative + $window

* each decision from the clock's half-supply crossing to its output's; the other output must stay low
meas tran clock_positive when v(clk)=$half rise=1 td=$positive
meas tran outp_positive when v(outp)=$half rise=1 td=$positive
meas tran outn_positive max v(outn) from=$positive to=$&positive_end
meas tran clock_negative when v(clk)=$half rise=1 td=$negative
meas tran outn_negative when v(outn)=$half rise=1 td=$negative
meas tran outp_negative max v(outp) from=$negative to=$&negative_end
let positive_ns = (outp_positive - clock_positive) * 1e9
let negative_ns = (outn_negative - clock_negative) * 1e9
let positive_late = outp_positive - positive_end
let negative_late = outn_negative - negative_end
let positive_other = outn_positive - $low
let negative_other = outp_negative - $low
print positive_ns negative_ns positive_late negative_late positive_other negative_other
.endc
.end
