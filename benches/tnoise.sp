* VTC transient noise: a warm-up at 0 mV, four conversions each at -20 and +20 mV for G, then 100 at 0 mV
.param vcm=0.9 ibias_ua=4.5 cdac_pf=1.0 plate_cm_mv=0
.param t0=30n period=50n edge=100p lift_len=3.5n start_len=21n

* supplies, common mode and the reference current of the design record
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Ibias 0 ibias {ibias_ua*1u}

* phases as in the ramp bench
Vsample sample 0 PULSE(0 {vdd} {t0} {edge} {edge} {6n-edge} {period})
Vstart start 0 PULSE(0 {vdd} {t0+6n+lift_len} {edge} {edge} {start_len-edge} {period})
Vrst rst 0 PULSE({vdd} 0 {t0-0.4n} {edge} {edge} {6n+lift_len+start_len+0.9n-edge} {period})

* CDAC top plates of cdac_pf each, charged during RST and released 1 ns before SAMPLE
Vplatep platep 0 PWL(0 {vcm+plate_cm_mv*1m}
+ 45n {vcm+plate_cm_mv*1m} 45.1n {vcm+plate_cm_mv*1m-10m}
+ 245n {vcm+plate_cm_mv*1m-10m} 245.1n {vcm+plate_cm_mv*1m+10m}
+ 445n {vcm+plate_cm_mv*1m+10m} 445.1n {vcm+plate_cm_mv*1m})
Vplaten platen 0 PWL(0 {vcm+plate_cm_mv*1m}
+ 45n {vcm+plate_cm_mv*1m} 45.1n {vcm+plate_cm_mv*1m+10m}
+ 245n {vcm+plate_cm_mv*1m+10m} 245.1n {vcm+plate_cm_mv*1m-10m}
+ 445n {vcm+plate_cm_mv*1m-10m} 445.1n {vcm+plate_cm_mv*1m})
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

* channel noise of the devices that act during the ramp, as white currents at their drains: P and N
* discharge outputs, M_B (on IBIAS, so both outputs share it), stage 1 and stage 2 of each side. The
* samples in tnoise_sources.txt are written for each run from the noise bench's densities.
Asources %id([xdut.xsrc.dp 0 xdut.xsrc.dn 0 ibias 0 xdut.y1p 0 xdut.y1n 0 xdut.y2p 0 xdut.y2n 0])
+ channel_noise
.model channel_noise filesource (file="tnoise_sources.txt" amploffset=[0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)

* a 50 ps step with trtol=1 gives the 20 ps figures within 0.09 % of G and 1.8 % of the noise (doc/noise.rst)
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 5465n
wrdata tnoise.txt v(start) v(outp) v(outn) v(platep) v(platen)
.endc
.end
