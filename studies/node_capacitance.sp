* C_S of the P side in ngspice at VCM, in the state of the ramp: SAMPLE low (the sampling switch off, its dummies
* on), RST low (the reset gate and the auto-zero switches off), the current steered into S. Each auto-zero loop
* is closed by 1 TOhm, so that stage 1 and stage 2 sit at their self-biased points with their full gain at
* 100 kHz. The top plate is 1 pF held at VCM through 1 TOhm. studies/node_capacitance.py fills the braces and
* leaves out one group of the VTC's parts at a time.
.lib {LIBRARY} {PROCESS}
.temp {TEMP}
.include {CAP}
.include {SOURCE}
.param vdd=1.8 vcm={VCM}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vcm}
Vsample_i SAMPLE_I 0 0
Vsample_b SAMPLE_B 0 {vdd}
Vrst_i RST_I 0 0
Vrst_b RST_B 0 {vdd}
Vzero2 ZERO2 0 0
Vzero2_b ZERO2_B 0 {vdd}
Vsteer STEER 0 {vdd}
Vsteer_b STEER_B 0 0
Vlsp LSP 0 {vdd}
Vlsn LSN 0 {vdd}
Vped PED 0 {vdd}
Vsn SN 0 {vcm}
Ibias 0 IBIAS {IBIAS}
Cplate INP 0 1p
Rplate INP VCM 1e12
* S is held at VCM through 1 GH, which carries the steered current at DC and opens at 100 kHz
Ls SP VCM 1e9
Rzero1 X1P Y1P 1e12
Rzero2 X2P Y2P 1e12
Iac 0 SP dc 0 ac 1
{PARTS}
.control
set num_threads=1
op
let threshold_v = v(X1P)
print threshold_v
ac lin 1 100k 100k
let node_ff = 1e15 * imag(1 / v(SP)) / (2 * pi * 100e3)
* the 1e-30 keeps the deck running when C_C1 is left out and X1 stands still
let first_gain = mag(v(Y1P)) / (mag(v(X1P)) + 1e-30)
* stage 1's input from the current through C_C1: C_C1 (V_S - V_X1) / V_X1
let first_input_ff = {CC1} * real((v(SP) - v(X1P)) * conj(v(X1P))) / (mag(v(X1P)) ^ 2 + 1e-30)
print node_ff first_gain first_input_ff
.endc
.end
