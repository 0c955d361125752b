* Comparator input capacitance in reset: charge drawn by a step on INP against an unstepped twin
.param vcm=0.9 vin=1m step=10m reset=2.5n window=2.5n edge=50p load=5f
.param period={reset+window}
.param lead=0.5n

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} {reset} {edge} {edge} {window-edge} {period})

* both decide +vin twice; in the third reset, lead after the clock falls, INP of the first steps up
Vinpa inpa 0 PWL(0 {vcm+vin/2} {2*period+lead} {vcm+vin/2} {2*period+lead+edge} {vcm+vin/2+step})
Vinpb inpb 0 {vcm+vin/2}
Vinn inn 0 {vcm-vin/2}

Xstep inpa inn clk outpa outna vdd vss comparator
Xstill inpb inn clk outpb outnb vdd vss comparator
Cpa outpa 0 {load}
Cna outna 0 {load}
Cpb outpb 0 {load}
Cnb outnb 0 {load}

* charge window: from just before the step to just before the clock rises again
Vfrom from 0 {2*period+lead-edge}
Vto to 0 {2*period+reset-edge}
Vstep size 0 {step}
Vstop stop 0 {2*period+reset}

.control
set num_threads=1
op
set from = "$&v(from)"
set to = "$&v(to)"
set stop = "$&v(stop)"
set size = "$&v(size)"
tran 5p $stop
meas tran charge_step integ i(vinpa) from=$from to=$to
meas tran charge_still integ i(vinpb) from=$from to=$to
let input_ff = -(charge_step - charge_still) / $size * 1e15
print input_ff
.endc
.end
