* CDAC top-plate capacitance: TOP driven by 1 V AC at 1 MHz, the sampling switch off, every bottom plate on VCM
.param vcm=0.9 vrefp=1.3 vrefn=0.5

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vin vin 0 {vcm}

* sampling switch off; every VCM gate on and every reference switch off
Vsample sample 0 0
Vsample_b sample_b 0 {vdd}
Vup up 0 {vdd}
Vdown down 0 0
Vmid mid 0 {vdd}
Vmid_b mid_b 0 0

Vtop top 0 dc {vcm} ac 1
Xdut top vin vrefp vcm vrefn sample sample_b
+ up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b
+ up down mid mid_b up down mid mid_b up down mid mid_b
+ vdd 0 cdac

.control
set num_threads=1
ac lin 1 1meg 1meg
let top_plate_ff = -imag(i(vtop)) / (2 * pi * 1e6) * 1e15
print top_plate_ff
.endc
.end
