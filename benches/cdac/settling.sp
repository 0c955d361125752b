* CDAC settling: both top plates sample VCM, then C_1 moves from VCM to VREFP on the P side and to VREFN on the N side
.param vcm=0.9 vrefp=1.3 vrefn=0.5 load_ff=62 settle_ns=2.74

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vin vin 0 {vcm}

* The switches hold at the operating point, where a top plate has no level of its own, so the top plates start at
* VCM. They close at 0.2 ns, which boosts their gates, and open at 2 ns; C_1 leaves VCM at 2.9 ns and its reference
* switch turns on at 3 ns.
.ic v(tp)={vcm} v(tn)={vcm}
Vsample sample 0 PWL(0 0 0.2n 0 0.25n {vdd} 2n {vdd} 2.05n 0)
Vsample_b sample_b 0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0 2n 0 2.05n {vdd})
Vmid1 mid1 0 PWL(0 {vdd} 2.9n {vdd} 2.92n 0)
Vmid1_b mid1_b 0 PWL(0 0 2.9n 0 2.92n {vdd})
Vp1u p1u 0 PWL(0 {vdd} 3n {vdd} 3.02n 0)
Vn1d n1d 0 PWL(0 0 3n 0 3.02n {vdd})

* C_2 to C_7 stay on VCM, every other reference switch off
Vup up 0 {vdd}
Vdown down 0 0
Vmid mid 0 {vdd}
Vmid_b mid_b 0 0

* the comparator's input and the top-plate wiring of the design record's predictions
Cloadp tp 0 {load_ff*1f}
Cloadn tn 0 {load_ff*1f}

Xp tp vin vrefp vcm vrefn sample sample_b p1u down mid1 mid1_b
+ up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b
+ vdd 0 cdac
Xn tn vin vrefp vcm vrefn sample sample_b up n1d mid1 mid1_b
+ up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b
+ vdd 0 cdac

* the reading time, 3 ns plus settle_ns, for the control block
Vread read 0 {3n + settle_ns * 1n}

* a settling error of a fraction of a millivolt on a 0.4 V step needs a tolerance well under ngspice's default
.option reltol=1e-5 vntol=1e-9

.control
set num_threads=1
tran 5p 12n 0 5p
let reading = v(read)[0]
set reading = "$&reading"
let plates = v(tp) - v(tn)
meas tran held find plates at=2.8n
meas tran left find plates at=$reading
meas tran final find plates at=12n
let settling_mv = 1e3 * abs(final - left)
let step_mv = 1e3 * (final - held)
print settling_mv step_mv
.endc
.end
