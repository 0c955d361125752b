* CDAC tracking: the top plate holds the bottom of the input range, then tracks a step to its top from the rise of SAMPLE
.param vcm=0.9 vrefp=1.3 vrefn=0.5 load_ff=62 low_v=0.5 high_v=1.3 track_ns=8

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

* the top plate starts at the bottom of the range and takes it from 1 ns to 10 ns; the input steps while the switch
* is open, and SAMPLE rises again at 14 ns and stays high past the reading
.ic v(top)={low_v}
Vin vin 0 PWL(0 {low_v} 11n {low_v} 11.1n {high_v})
Vsample sample 0 PWL(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd})
Vsample_b sample_b 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0)

* every VCM gate on and every reference switch off
Vup up 0 {vdd}
Vdown down 0 0
Vmid mid 0 {vdd}
Vmid_b mid_b 0 0

* the comparator's input and the top-plate wiring
Cload top 0 {load_ff*1f}

Xdut top vin vrefp vcm vrefn sample sample_b
+ up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b
+ up down mid mid_b up down mid mid_b up down mid mid_b
+ vdd 0 cdac

* the reading time, track_ns after SAMPLE starts to rise, for the control block
Vread read 0 {14n + track_ns * 1n}

* an error of a fraction of a millivolt on a 0.8 V step needs a tolerance well under ngspice's default
.option reltol=1e-5 vntol=1e-9

.control
set num_threads=1
tran 5p 23n 0 5p
let reading = v(read)[0]
set reading = "$&reading"
meas tran held find v(top) at=13.9n
meas tran reached find v(top) at=$reading
let high = v(vin)[length(v(vin)) - 1]
let tracking_error_mv = 1e3 * (high - reached)
let tracking_step_mv = 1e3 * (high - held)
print tracking_error_mv tracking_step_mv
.endc
.end
