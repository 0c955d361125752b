* VTC power: mean current from VDD, VCM and IBIAS over one 50 ns period in steady state at V_res = 0
.param vcm=0.9 ibias_ua=4.5 cdac_pf=1.0 plate_cm_mv=0
.param t0=30n period=50n edge=100p lift_len=3.5n start_len=21n

* supplies, common mode and the reference current of the design record, each through its own ammeter
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Ibias 0 ibias_source {ibias_ua*1u}
Vibias ibias_source ibias 0

* phases as in the ramp bench
Vsample sample 0 PULSE(0 {vdd} {t0} {edge} {edge} {6n-edge} {period})
Vstart start 0 PULSE(0 {vdd} {t0+6n+lift_len} {edge} {edge} {start_len-edge} {period})
Vrst rst 0 PULSE({vdd} 0 {t0-0.4n} {edge} {edge} {6n+lift_len+start_len+0.9n-edge} {period})

* CDAC top plates at VCM, charged during RST and released 1 ns before SAMPLE
Vplate plate 0 {vcm+plate_cm_mv*1m}
Vcharge charge 0 PULSE({vdd} 0 {t0-1n} {edge} {edge} {22n} {period})
.model plate_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
Splatep plate tp charge 0 plate_switch
Splaten plate tn charge 0 plate_switch
* each plate a kit MIM of cdac_pf at the typical cap corner (2 fF/um2 over W + 0.15 um by L + 0.15 um),
* so that a cap corner moves it as it moves the CDAC
.param plate_side={sqrt(cdac_pf*500)-0.15}
Xtp tp 0 sky130_fd_pr__cap_mim_m3_1 W={plate_side} L={plate_side}
Xtn tn 0 sky130_fd_pr__cap_mim_m3_1 W={plate_side} L={plate_side}

Xdut tp tn vcm ibias rst sample start outp outn vdd vss vtc
Coutp outp 0 10f
Coutn outn 0 10f

* three conversions to settle, the fourth measured from one SAMPLE rise to the next
.control
set num_threads=1
tran 20p 230n
meas tran vdd_avg avg i(vdd) from=180n to=230n
meas tran vcm_avg avg i(vcm) from=180n to=230n
meas tran ibias_avg avg i(vibias) from=180n to=230n
let vdd_current_ua = -1e6*vdd_avg
let vcm_current_ua = -1e6*vcm_avg
let ibias_current_ua = 1e6*ibias_avg
let supply_current_ua = vdd_current_ua + vcm_current_ua + ibias_current_ua
echo "vdd_current_ua = $&vdd_current_ua"
echo "vcm_current_ua = $&vcm_current_ua"
echo "ibias_current_ua = $&ibias_current_ua"
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
