* Comparator offset: 20 mismatch samples, each found by successive approximation and a fine ramp
.param vcm=0.9 reset=2.5n window=4n edge=50p load=5f
.param period={reset+window}
* the search halves its step from first_step over searches decisions, then the ramp takes ramp_count
* decisions of ramp_step around where the search ended
.param first_step=8m searches=9 ramp_step=25u ramp_count=9
* each update of the search, ending gap before the clock falls
.param update=0.4n slope=20p gap=0.05n

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} {reset} {edge} {edge} {window-edge} {period})
Vgate gate 0 PULSE(0 1 {reset+window-update-slope-gap} {slope} {slope} {update} {period})
Bsize size 0 V = time < {searches*period} ? {first_step} * pow(0.5, floor(time / {period})) : 0
Bfine fine 0 V = time < {searches*period} ? 0 : (floor(time / {period}) - {searches} - {(ramp_count-1)/2}) * {ramp_step}

* one mismatch sample with its own search: the held input moves against each decision by the current step
.subckt sample clk gate size fine vdd vss
Chold hold 0 1
Rhold hold 0 1e15
Bhold 0 hold I = -(v(outp) - v(outn)) / {vdd} * v(size) * v(gate) / {update+slope}
Bin in 0 V = v(hold) + v(fine)
Binp inp 0 V = {vcm} + v(in) / 2
Binn inn 0 V = {vcm} - v(in) / 2
Xdut inp inn clk outp outn vdd vss comparator
Cp outp 0 {load}
Cn outn 0 {load}
Bdecision decision 0 V = v(outp) - v(outn)
.ic v(hold)=0
.ends sample

X1 clk gate size fine vdd vss sample
X2 clk gate size fine vdd vss sample
X3 clk gate size fine vdd vss sample
X4 clk gate size fine vdd vss sample
X5 clk gate size fine vdd vss sample
X6 clk gate size fine vdd vss sample
X7 clk gate size fine vdd vss sample
X8 clk gate size fine vdd vss sample
X9 clk gate size fine vdd vss sample
X10 clk gate size fine vdd vss sample
X11 clk gate size fine vdd vss sample
X12 clk gate size fine vdd vss sample
X13 clk gate size fine vdd vss sample
X14 clk gate size fine vdd vss sample
X15 clk gate size fine vdd vss sample
X16 clk gate size fine vdd vss sample
X17 clk gate size fine vdd vss sample
X18 clk gate size fine vdd vss sample
X19 clk gate size fine vdd vss sample
X20 clk gate size fine vdd vss sample

Vstop stop 0 {(searches+ramp_count)*period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set stop = "$&v(stop)"
tran 20p $stop
* every sample's input and decision on the 20 ps grid, read at each decision by tisko.comparator
linearize
wrdata offset.txt v(x1.in) v(x1.decision) v(x2.in) v(x2.decision) v(x3.in) v(x3.decision)
+ v(x4.in) v(x4.decision) v(x5.in) v(x5.decision) v(x6.in) v(x6.decision) v(x7.in) v(x7.decision)
+ v(x8.in) v(x8.decision) v(x9.in) v(x9.decision) v(x10.in) v(x10.decision) v(x11.in) v(x11.decision)
+ v(x12.in) v(x12.decision) v(x13.in) v(x13.decision) v(x14.in) v(x14.decision) v(x15.in) v(x15.decision)
+ v(x16.in) v(x16.decision) v(x17.in) v(x17.decision) v(x18.in) v(x18.decision) v(x19.in) v(x19.decision)
+ v(x20.in) v(x20.decision)
.endc
.end
