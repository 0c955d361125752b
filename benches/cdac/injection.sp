* CDAC injection: the step on the top plate as SAMPLE falls, with the input at the bottom of the range, VCM and its top
.param vcm=0.9 vrefp=1.3 vrefn=0.5 load_ff=62 low_v=0.5 high_v=1.3

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vlow in_low 0 {low_v}
Vmid in_mid 0 {vcm}
Vhigh in_high 0 {high_v}

* the top plates start at their inputs, the switch tracks from 1 ns and opens at 9 ns
.ic v(top_low)={low_v} v(top_mid)={vcm} v(top_high)={high_v}
Vsample sample 0 PWL(0 0 1n 0 1.1n {vdd} 9n {vdd} 9.1n 0)
Vsample_b sample_b 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 9n 0 9.1n {vdd})

* every VCM gate on and every reference switch off
Vup up 0 {vdd}
Vdown down 0 0
Von mid 0 {vdd}
Von_b mid_b 0 0

Cload_low top_low 0 {load_ff*1f}
Cload_mid top_mid 0 {load_ff*1f}
Cload_high top_high 0 {load_ff*1f}
Xlow top_low in_low vrefp vcm vrefn sample sample_b
+ up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b
+ up down mid mid_b up down mid mid_b up down mid mid_b
+ vdd 0 cdac
Xmid top_mid in_mid vrefp vcm vrefn sample sample_b
+ up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b
+ up down mid mid_b up down mid mid_b up down mid mid_b
+ vdd 0 cdac
Xhigh top_high in_high vrefp vcm vrefn sample sample_b
+ up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b
+ up down mid mid_b up down mid mid_b up down mid mid_b
+ vdd 0 cdac

.option reltol=1e-5 vntol=1e-9

.control
set num_threads=1
tran 5p 13n 0 5p
meas tran low_before find v(top_low) at=8.95n
meas tran low_after find v(top_low) at=13n
meas tran mid_before find v(top_mid) at=8.95n
meas tran mid_after find v(top_mid) at=13n
meas tran high_before find v(top_high) at=8.95n
meas tran high_after find v(top_high) at=13n
meas tran gate find v(xmid.gate) at=8.95n
let injection_low_mv = 1e3 * (low_after - low_before)
let injection_mv = 1e3 * (mid_after - mid_before)
let injection_high_mv = 1e3 * (high_after - high_before)
let boost_v = gate - v(in_mid)[0]
print injection_low_mv injection_mv injection_high_mv boost_v
.endc
.end
