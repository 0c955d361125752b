* Capacitance at SP of vtc_source at tt and 27 C, with STEER high and 0.9 V on SP, SN and DUMP:
* the netlist as written (junction areas on every finger) and the same netlist with AD, AS, PD and PS removed.
* Run by studies/junction_sp.sh, which fills in {PDK_ROOT} and the two netlists.
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include with_junctions.spice
.include without_junctions.spice
X1 IBIAS1 SP1 SN1 DUMP1 STEER 0 0 vtc_source
X2 IBIAS2 SP2 SN2 DUMP2 STEER 0 0 vtc_source_bare
I1 0 IBIAS1 7.9u
I2 0 IBIAS2 7.9u
VSTEER STEER 0 1.8
VSP1 SP1 0 DC 0.9 AC 1
VSP2 SP2 0 DC 0.9 AC 1
VSN1 SN1 0 0.9
VSN2 SN2 0 0.9
VDUMP1 DUMP1 0 0.9
VDUMP2 DUMP2 0 0.9
.control
ac lin 1 1e6 1e6
let with = imag(-i(VSP1))/(2*pi*1e6)
let without = imag(-i(VSP2))/(2*pi*1e6)
let with_ff = with*1e15
let without_ff = without*1e15
echo "point sp_with_junctions_ff $&with_ff"
echo "point sp_without_junctions_ff $&without_ff"
.endc
.end
