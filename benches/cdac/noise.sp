* CDAC noise: .noise of the top plate and of its charge while it tracks VIN at VCM, every bottom plate on VCM
.param vcm=0.9 vrefp=1.3 vrefn=0.5 load_ff=62 boost_v=1.44 unit_ff=8.16
.param array_ff={128*unit_ff} top_ff={array_ff + load_ff}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vin vin 0 dc {vcm} ac 1

* sampling switch on; every VCM gate on and every reference switch off
Vsample sample 0 {vdd}
Vsample_b sample_b 0 0
Vup up 0 {vdd}
Vdown down 0 0
Vmid mid 0 {vdd}
Vmid_b mid_b 0 0

* The switch's gate floats on its boost capacitor, which holds no level in an operating point, so a noiseless
* 1 Gohm sets it to the boost of tisko size. The leakage on the gate moves it by millivolts.
Vgate gate_level 0 {vcm + boost_v}
Rgate xdut.gate gate_level 1e9 noisy=0

* the comparator's input and the top-plate wiring
Cload top 0 {load_ff*1f}

* The charge that SAMPLE's fall leaves on the top plate, in volts over C_top. The bottom plates keep moving with
* their switches' noise after the fall, so the top plate's own voltage noise while tracking is not what is held.
Bheld held 0 V = v(top) - (64*v(xdut.b1) + 32*v(xdut.b2) + 16*v(xdut.b3) + 8*v(xdut.b4) + 4*v(xdut.b5)
+ + 2*v(xdut.b6) + v(xdut.b7) + v(vcm)) * {unit_ff/top_ff}

Xdut top vin vrefp vcm vrefn sample sample_b
+ up down mid mid_b up down mid mid_b up down mid mid_b up down mid mid_b
+ up down mid mid_b up down mid mid_b up down mid mid_b
+ vdd 0 cdac

.control
set num_threads=1
op
* The band ends at 100 GHz, past every pole of the array and its switches (the sampling switch's is near 0.5 GHz at
* tt). Above it the kit models' drain and body resistors keep adding noise at about 0.03 nV/rtHz up to 10 THz,
* so no wider band holds all of it.
noise v(top) vin dec 20 1e3 1e11
let top_noise_uv = 1e6 * onoise_total
print top_noise_uv
noise v(held) vin dec 20 1e3 1e11
let sampled_noise_uv = 1e6 * onoise_total
print sampled_noise_uv
.endc
.end
