* VTC noise: .noise of the block held at the crossing, and of its switches in reset and in sampling
.param vcm=0.9 ibias_ua=4.5 cdac_pf=1.0 plate_cm_mv=0

* supplies, common mode and the reference current of the design record
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Ibias 0 ibias {ibias_ua*1u}

* phases held static, first at the crossing: START high, so the current flows into S
Vrst rst 0 0
Vsample sample 0 0
Vstart start 0 {vdd}

* CDAC top plates of cdac_pf each; the resistors without noise only give them a DC level
Vplate plate 0 {vcm+plate_cm_mv*1m}
Rplatep plate tp 1e9 noisy=0
Rplaten plate tn 1e9 noisy=0
* each plate a kit MIM of cdac_pf at the typical cap corner (2 fF/um2 over W + 0.15 um by L + 0.15 um),
* so that a cap corner moves it as it moves the CDAC
.param plate_side={sqrt(cdac_pf*500)-0.15}
Xtp tp 0 sky130_fd_pr__cap_mim_m3_1 W={plate_side} L={plate_side}
Xtn tn 0 sky130_fd_pr__cap_mim_m3_1 W={plate_side} L={plate_side}

Xdut tp tn vcm ibias rst sample start outp outn vdd vss vtc
Coutp outp 0 10f
Coutn outn 0 10f

* S held at VCM through 100 ohm without noise, so that the discharge current has a DC path; the P side's
* source is the input of every .noise run
Vholdp holdp 0 dc {vcm} ac 1
Vholdn holdn 0 dc {vcm}
Rholdp holdp xdut.sp 100 noisy=0
Rholdn holdn xdut.sn 100 noisy=0

* the lift latch set, as it is through START; left to itself at DC it can settle half way (LATCH and LATCH_B
* at 0.83 V at ff and -40 C), where its drivers put their noise on S through C_LS
Rlatch xdut.latch_b 0 1e4 noisy=0

* both detector stages held at their threshold through 1 Gohm without noise, open loop above 1 kHz
Rfirstp xdut.x1p xdut.y1p 1e9 noisy=0
Rfirstn xdut.x1n xdut.y1n 1e9 noisy=0
Rsecondp xdut.x2p xdut.y2p 1e9 noisy=0
Rsecondn xdut.x2n xdut.y2n 1e9 noisy=0

* AC current probes of the nets at which the transient noise bench injects its sources
Iprobe_sn 0 xdut.sn dc 0 ac 0
Iprobe_ibias 0 ibias dc 0 ac 0
Iprobe_y1p 0 xdut.y1p dc 0 ac 0
Iprobe_y1n 0 xdut.y1n dc 0 ac 0
Iprobe_y2p 0 xdut.y2p dc 0 ac 0
Iprobe_y2n 0 xdut.y2n dc 0 ac 0
Iprobe_sp 0 xdut.sp dc 0 ac 0
Iprobe_x1p 0 xdut.x1p dc 0 ac 0
Iprobe_x2p 0 xdut.x2p dc 0 ac 0

* ngspice's .noise refuses the KLU solver that sign-off's runs take, so this deck goes back to Sparse
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* crossing: operating point, then the noise at every injection net
op
let supply = v(vdd)
set supply = "$&supply"
wrdata crossing_op i(vholdp) i(vholdn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.sp) v(ibias) v(tp) v(xdut.lift)
foreach net xdut.sp xdut.sn ibias xdut.y1p xdut.y1n xdut.y2p xdut.y2n
  noise v($net) vholdp dec 10 1e4 1e10 1
  setplot previous
  write crossing_noise_$net
  destroy all
end

* crossing: impedances and transfers, one probe at a time
alter vholdp ac=0
foreach probe sp sn ibias y1p y1n y2p y2n x1p x2p
  alter iprobe_$probe ac=1
  ac dec 10 1e4 1e10
  wrdata crossing_ac_$probe v(xdut.sn) v(ibias) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.sp) v(xdut.x1p) v(xdut.x2p)
  destroy all
  alter iprobe_$probe ac=0
end
alter vholdp ac=1
ac dec 10 1e4 1e10
wrdata crossing_ac_hold v(xdut.sn) v(ibias) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.sp) v(xdut.x1p) v(xdut.x2p)
destroy all

* reset: RST high, START low, S free of its hold, the latch to RST
alter rlatch r=1e15
alter vstart dc=0
alter vrst dc=$supply
alter rholdp r=1e15
alter rholdn r=1e15
op
foreach net xdut.sp xdut.x1p xdut.x2p
  noise v($net) vholdp dec 10 1e4 1e10 1
  setplot previous
  write reset_noise_$net
  destroy all
end
alter vholdp ac=0
alter iprobe_y1p ac=1
ac dec 10 1e4 1e10
wrdata reset_ac_y1p v(xdut.y1p) v(xdut.x1p) v(xdut.sp)
destroy all
alter iprobe_y1p ac=0
alter iprobe_y2p ac=1
ac dec 10 1e4 1e10
wrdata reset_ac_y2p v(xdut.y2p) v(xdut.x2p)
destroy all
alter iprobe_y2p ac=0
alter vholdp ac=1

* sampling: SAMPLE high, RST low
alter vrst dc=0
alter vsample dc=$supply
op
noise v(xdut.sp) vholdp dec 10 1e4 1e10 1
setplot previous
write sampling_noise_xdut.sp
.endc
.end
