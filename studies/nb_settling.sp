* NB of vtc_source alone: IBIAS from an ideal source, SP, SN and DUMP at VCM, the current steered into SP and SN
.lib {LIBRARY} {PROCESS}
.temp {TEMP}
.include {NETLIST}
.param {PARAMS} t0=100n
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.model hold sw vt=0.9 vh=0.1 ron=1 roff=1e13
Vss vss 0 0
Vsp sp 0 {vcm}
Vsn sn 0 {vcm}
Vdump dump 0 {vcm}
Vsteer steer 0 1.8
Vsteer_b steer_b 0 0
* IBIAS steps up by the fraction step at t0; with held at 1.8 V, NB is shorted to VSS until t0
Ibias 0 nb dc {ib} ac 1 pwl(0 {ib} {t0} {ib} {t0+10p} {ib*(1+step)})
Vhold hold 0 pwl(0 {held} {t0} {held} {t0+10p} 0)
Shold nb 0 hold 0 hold
Xsrc nb sp sn dump steer steer_b vss vtc_source
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let gate_v = v(nb)
let output_ua = -1e6 * i(vsp)
print gate_v output_ua
ac lin 1 1meg 1meg
let admittance = 1 / v(nb)
let conductance_us = 1e6 * real(admittance)
let capacitance_ff = 1e15 * imag(admittance) / (2 * pi * 1e6)
print conductance_us capacitance_ff
tran 50p 1.6u 0 0.5n
let output = -i(vsp)
wrdata nb.txt v(nb) output
.endc
.end
