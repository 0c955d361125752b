* VTC ramp: 11 residues from -25 to +25 mV as successive 50 ns conversions after one warm-up conversion at 0 mV
.param vcm=0.9 ibias_ua=4.5 cdac_pf=1.0 plate_cm_mv=0
.param t0=30n period=50n edge=100p lift_len=3.5n start_len=21n

* supplies, common mode and the reference current of the design record
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Ibias 0 ibias {ibias_ua*1u}

* phases: SAMPLE 6 ns, lift 2 ns, START 14 ns, gap 0.5 ns, RST until 0.3 ns before the next SAMPLE
Vsample sample 0 PULSE(0 {vdd} {t0} {edge} {edge} {6n-edge} {period})
Vstart start 0 PULSE(0 {vdd} {t0+6n+lift_len} {edge} {edge} {start_len-edge} {period})
Vrst rst 0 PULSE({vdd} 0 {t0-0.4n} {edge} {edge} {6n+lift_len+start_len+0.9n-edge} {period})

* CDAC top plates of cdac_pf each, charged during RST and released 1 ns before SAMPLE;
* the plate sources step to the next residue 15 ns into each conversion, while the switches are open
.param r0=0m r1=-25m r2=-20m r3=-15m r4=-10m r5=-5m r6=0m r7=5m r8=10m r9=15m r10=20m r11=25m
Vplatep platep 0 PWL(0 {vcm+plate_cm_mv*1m+r0/2}
+ 45n {vcm+plate_cm_mv*1m+r0/2} 45.1n {vcm+plate_cm_mv*1m+r1/2}
+ 95n {vcm+plate_cm_mv*1m+r1/2} 95.1n {vcm+plate_cm_mv*1m+r2/2}
+ 145n {vcm+plate_cm_mv*1m+r2/2} 145.1n {vcm+plate_cm_mv*1m+r3/2}
+ 195n {vcm+plate_cm_mv*1m+r3/2} 195.1n {vcm+plate_cm_mv*1m+r4/2}
+ 245n {vcm+plate_cm_mv*1m+r4/2} 245.1n {vcm+plate_cm_mv*1m+r5/2}
+ 295n {vcm+plate_cm_mv*1m+r5/2} 295.1n {vcm+plate_cm_mv*1m+r6/2}
+ 345n {vcm+plate_cm_mv*1m+r6/2} 345.1n {vcm+plate_cm_mv*1m+r7/2}
+ 395n {vcm+plate_cm_mv*1m+r7/2} 395.1n {vcm+plate_cm_mv*1m+r8/2}
+ 445n {vcm+plate_cm_mv*1m+r8/2} 445.1n {vcm+plate_cm_mv*1m+r9/2}
+ 495n {vcm+plate_cm_mv*1m+r9/2} 495.1n {vcm+plate_cm_mv*1m+r10/2}
+ 545n {vcm+plate_cm_mv*1m+r10/2} 545.1n {vcm+plate_cm_mv*1m+r11/2})
Vplaten platen 0 PWL(0 {vcm+plate_cm_mv*1m-r0/2}
+ 45n {vcm+plate_cm_mv*1m-r0/2} 45.1n {vcm+plate_cm_mv*1m-r1/2}
+ 95n {vcm+plate_cm_mv*1m-r1/2} 95.1n {vcm+plate_cm_mv*1m-r2/2}
+ 145n {vcm+plate_cm_mv*1m-r2/2} 145.1n {vcm+plate_cm_mv*1m-r3/2}
+ 195n {vcm+plate_cm_mv*1m-r3/2} 195.1n {vcm+plate_cm_mv*1m-r4/2}
+ 245n {vcm+plate_cm_mv*1m-r4/2} 245.1n {vcm+plate_cm_mv*1m-r5/2}
+ 295n {vcm+plate_cm_mv*1m-r5/2} 295.1n {vcm+plate_cm_mv*1m-r6/2}
+ 345n {vcm+plate_cm_mv*1m-r6/2} 345.1n {vcm+plate_cm_mv*1m-r7/2}
+ 395n {vcm+plate_cm_mv*1m-r7/2} 395.1n {vcm+plate_cm_mv*1m-r8/2}
+ 445n {vcm+plate_cm_mv*1m-r8/2} 445.1n {vcm+plate_cm_mv*1m-r9/2}
+ 495n {vcm+plate_cm_mv*1m-r9/2} 495.1n {vcm+plate_cm_mv*1m-r10/2}
+ 545n {vcm+plate_cm_mv*1m-r10/2} 545.1n {vcm+plate_cm_mv*1m-r11/2})
Vcharge charge 0 PULSE({vdd} 0 {t0-1n} {edge} {edge} {22n} {period})
.model plate_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
Splatep platep tp charge 0 plate_switch
Splaten platen tn charge 0 plate_switch
* each plate a kit MIM of cdac_pf at the typical cap corner (2 fF/um2 over W + 0.15 um by L + 0.15 um),
* so that a cap corner moves it as it moves the CDAC
.param plate_side={sqrt(cdac_pf*500)-0.15}
Xtp tp 0 sky130_fd_pr__cap_mim_m3_1 W={plate_side} L={plate_side}
Xtn tn 0 sky130_fd_pr__cap_mim_m3_1 W={plate_side} L={plate_side}

* the block, its outputs loaded as by a TDC input
Xdut tp tn vcm ibias rst sample start outp outn vdd vss vtc
Coutp outp 0 10f
Coutn outn 0 10f

* the circuit's temperature, read by the control block
Bcelsius celsius 0 V=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 40 ps with trtol=1 holds the 20 ps figures at 27 and 125 C but moved the time gain by up to 0.23 % at -40 C,
* where 30 ps holds them, so the step follows the temperature (studies/step_study.txt, studies/step_by_temperature.txt)
op
option trtol=1
if v(celsius) < 0
  tran 30p 615n
else
  tran 40p 615n
end
wrdata ramp.txt v(start) v(outp) v(outn) v(platep) v(platen)
.endc
.end
