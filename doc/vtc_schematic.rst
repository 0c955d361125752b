The VTC schematic
=================

``tisko netlist`` writes the whole VTC as one subcircuit, ``vtc`` in ``build/netlist/vtc.spice``, from the design record ``designs/vtc.toml``. It instantiates the two drawn cells, ``vtc_cap`` (C_S, C_LS and C_PED of both sides) and ``vtc_source`` (the NB mirror and the steering pairs), and adds 120 kit transistors and MIM capacitors around them. Every transistor finger is its own instance with the AD, AS, PD and PS of a plain row, and there is no ideal element, behavioural source or ``m=`` in it (``tests/test_vtc.py``). The whole VTC is not laid out yet, so every figure below is from the schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - INP, INN
     - CDAC top plates of the P and N sides
   * - VCM
     - 0.9 V, reset level of S, reference of nothing else, and the dump node of the discharge current
   * - IBIAS
     - reference current into the diode M_B (7.9 µA, ``[budget] discharge_current_ua``), whose gate is NB
   * - RST, SAMPLE, START
     - phases, buffered inside the block, so the benches drive them from ideal sources with 100 ps edges
   * - OUTP, OUTN
     - low while START is low, rise once when their node falls back through VCM
   * - VDD, VSS
     - 1.8 V and 0 V

PD is added with the power-down step.

Operation
---------

During RST each S node is tied to VCM and both detector stages of each side are auto-zeroed, the second stage released about 0.17 ns after the first through a delay of two inverters at 0.42/0.3 µm, so that it takes up the first stage's release step and is open before SAMPLE rises. SAMPLE then shares each top plate with its S node for 6 ns. When SAMPLE falls, the lift latch sets and its drivers step the bottom plates of both C_LS and of the P side's C_PED from VSS to VDD, which lifts S by V_LS, and the P side by the pedestal as well. START rises 2 ns later, the steering pairs move the mirror currents from VCM into S, and S falls at I_D / C_S (about 20 mV/ns). The first detector stage crosses its stored threshold when S returns to VCM, and the output gate raises OUT while START is high.

The output gate is a NOR of the second stage's output and STEER_B, followed by two inverters. S falls through the crossing and each detector stage inverts, so the second stage's output falls there, and the NOR gives the rising edge. A NAND with START and an inverter, as the plan draws it, would make the fourth inversion and a falling edge. The NOR's pull-up stack is cut by STEER_B outside START, so no gate idles at its threshold through RST.

Devices
-------

Sizes are W per finger × fingers / L in µm, one instance per finger. A pair of complementary devices of one row is an inverter (or a transmission gate) with the NMOS given first.

.. list-table::
   :header-rows: 1

   * - Devices
     - Record part
     - Size
     - Function
   * - M_B, discharge outputs, steering pairs (``vtc_source``)
     - reference, discharge, steer
     - 2 × 4 / 8; 2 × 4 / 8 a side; 1 × 1 / 0.15
     - NB mirror at 1:1 and the always-on outputs, steered into S or VCM
   * - C_S, C_LS, C_PED and its N-side dummy (``vtc_cap``)
     - sample, level_shift_p and level_shift_n (equal), pedestal
     - 12.7², 2.68², 1.58² µm (330, 16, 6 fF)
     - sampled node, lift and pedestal
   * - sampling switch, each side
     - sample_n, sample_p
     - 2 × 8 / 0.15 and 2 × 2 / 0.15, with dummies of 2 × 4 and 2 × 1 on S
     - NMOS-dominant transmission gate from the top plate to S
   * - reset switch, each side
     - reset_n, reset_p
     - 1 × 4 / 0.15 each
     - transmission gate from S to VCM
   * - coupling capacitors, each side
     - coupling_first, coupling_second
     - 20.985² and 4.325² µm (893.4 and 40.1 fF)
     - S to the first stage, first stage to the second
   * - load of detector stage 1, each side
     - first_load
     - 1.955² µm (8.86 fF)
     - narrows stage 1's noise band (``doc/noise.rst``)
   * - detector stage 1, each side
     - detector_n, detector_p
     - 2.19 × 1 / 0.5 and 1.135 × 1 / 0.15
     - low-skew inverter, auto-zeroed during RST
   * - detector stage 2, each side
     - second_n, second_p
     - 0.42 × 1 / 0.5 and 0.64 × 1 / 0.15
     - low-skew inverter, auto-zeroed until about 0.17 ns after RST_I falls, before SAMPLE_I rises
   * - auto-zero switches, four
     - zero_n, zero_p
     - 0.42 × 1 / 0.15 each
     - transmission gates from each stage's input to its output
   * - input buffers (RST, SAMPLE, START), ZERO2_B, LIFT_B
     - buffer_n, buffer_p
     - 1 × 1 / 0.15 and 2 × 1 / 0.15
     - true and complementary phases, STEER and STEER_B
   * - RST delay
     - delay_n, delay_p
     - 0.42 × 1 / 0.3 each
     - the late auto-zero phase ZERO2 of the second stages
   * - lift latch, three NOR2
     - logic_n, logic_p
     - 0.42 × 1 / 0.15 and 0.84 × 1 / 0.15
     - set by SAMPLE, cleared by RST, LIFT high from the fall of SAMPLE to the rise of RST
   * - output NOR2, each side
     - gate_n, gate_p
     - 0.42 × 1 / 0.15 and 0.84 × 1 / 0.15
     - NOR of the second stage and STEER_B
   * - lift drivers (three) and output inverters (two a side)
     - driver_n, driver_p
     - 0.84 × 1 / 0.15 and 1.68 × 1 / 0.15
     - bottom plates LSP, LSN and PED, and OUTP and OUTN

The detector stages are plain self-biased inverters, as in the feasibility decks, and not biased from NB as the plan has them. Both ways of biasing them from NB that were tried failed on the ramp bench, and the design review (Review of the whole-VTC schematic) gives the figures. Their size sets their current. ``tisko size`` puts stage 2 at the least NMOS width with its threshold at VCM (7.5 µA at tt and 27 °C) and stage 1 at the widest PMOS that keeps a gain of 19.5 and the least current that keeps its delay at ss and −40 °C within 1.5 ns under its noise load (21.6 µA, against the 10.3 µA that its offset share alone would ask, ``doc/sizing.rst``). The block then draws at most 137.6 µA, at ff and 125 °C.

Benches
-------

``benches/ramp.sp`` models each top plate as ``cdac_pf`` to ground, charged during RST by an ideal source through an ideal switch to VCM + ``plate_cm_mv`` ± V_res/2 and released 1 ns before SAMPLE. One transient runs a warm-up conversion at 0 mV and then the 11 residues from −25 to +25 mV, one every 50 ns, and writes START, OUTP, OUTN and the two plate sources to ``ramp.txt``. The control block reads the circuit's temperature and steps at 30 ps at −40 °C and at 40 ps otherwise, both with trtol=1, and the mc bench does the same (``studies/step_by_temperature.txt``). The post script ``python -m tisko.conversions ramp.txt`` finds each START window, takes the residue from the plate sources at its rise and the first rising crossing of VDD/2 of each output inside it, and prints time_gain_ps_per_mv, inl_lsb, margin_ns (the least time from the later edge to the fall of START) and missing_edges (conversions after the warm-up without both edges, which are left out of the fit). Each output is loaded with 10 fF.

``benches/power.sp`` runs three conversions at V_res = 0 and averages the currents of the VDD, VCM and IBIAS sources over the fourth period, from one rise of SAMPLE to the next. It prints each share and their sum, supply_current_ua.

Rows of the project's own configuration run the ramp bench with both plates at VCM − 42 mV and VCM + 42 mV (``plate_cm_mv``) and at 1.25 pF (``cdac_pf``), and hold time gain ≥ 30 ps/mV, INL ≤ 0.5 LSB, missing_edges = 0 and margin_ns ≥ 2 ns in each. The fault ``mirror_w_doubled`` (``tests/faults/mirror_w_doubled.patch``) doubles the W of the discharge outputs in a copy of the record and must fail the time gain row.

Results at 15 corners
---------------------

.. include:: vtc_corners.rst

These figures come from ``signoff run signoff/vtc_characterisation.toml`` (``make characterise``) at dfd4198, on the schematic of vtc. CI runs the same rows at the same 15 corners, but the noise row only at tt_room and the five hot corners. The least time gain is 36.34 ps/mV at ss_cold with the plates 42 mV above VCM, and the largest INL 0.291 LSB at ss_room with the plates 42 mV below VCM and 1.25 pF (0.130 LSB at the locked conditions, ss_cold). The least margin is 3.80 ns at ss_cold with the plates 42 mV above VCM and 1.25 pF, where S starts highest, the ramp is longest and stage 1 is slowest under its load. The supply current runs from 47.6 µA at ss_cold to 137.6 µA at ff_hot, because the detector inverters are self-biased. The noise row of the same run is in ``doc/noise.rst``.

The mc bench (``benches/mc.sp``) converts −20, 0 and +20 mV after a warm-up conversion at 0 mV, and its post script (``python -m tisko.conversions --offset mc.txt``) prints offset_mv = ΔT(0)/G − V_PED, with G fitted from the sample's own three points and V_PED the record's ``[constant] pedestal_residue_mv``. A sample with a missing edge prints no offset and fails. Over the 40 samples at tt and 27 °C the offset has a mean of 0.155 mV and σ 1.233 mV (−3.54 mV to 3.85 mV for mean ± 3σ, same run). At 1.25 pF the pedestal referred to the residue is lower, so the project row there reads −5.35 mV to 1.64 mV. The fault ``ls_unequal_l`` (``tests/faults/ls_unequal_l.patch``) makes the P side's C_LS 10 % longer and moves the offset to 5.64 mV to 13.06 mV (``signoff run signoff/vtc.toml`` at 7b6a280), and ``mirror_w_doubled`` takes the time gain to 17.20 to 18.02 ps/mV over the 15 corners (same run).

Second calculations
-------------------

``tests/test_vtc.py`` holds two bench figures at tt and 27 °C against a calculation from an operating point of the block held in reset (``tisko/checks/vtc.py``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Calculation
     - Calculated
     - Bench
   * - time gain
     - α·C_S / I_D, with C_S the capacitors on S and the first stage's C_gg through its coupling capacitor, α = C_D / (C_D + C_S) and I_D half the current dumped into VCM
     - 33.5 ps/mV (C_S 361 fF, α 0.735, I_D 7.91 µA)
     - 37.2 ps/mV
   * - supply current
     - IBIAS plus the VDD and VCM currents of the reset point, which stand for the whole period because the detector inverters never leave their high-current region (S moves only about 100 mV about VCM)
     - 78.7 µA
     - 81.1 µA

Both must agree within 15 %. The calculated gain is 10 % low because it leaves out the junctions and gate overlaps of the switches on S.
