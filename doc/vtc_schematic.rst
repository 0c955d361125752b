The VTC schematic
=================

``tisko netlist`` writes the whole VTC as one subcircuit, ``vtc`` in ``build/netlist/vtc.spice``, from the design record ``designs/vtc.toml``. It instantiates the two drawn cells, ``vtc_cap`` (C_S, C_LS and C_PED of both sides) and ``vtc_source`` (the NB mirror and the steering pairs), and adds 140 kit transistors and MIM capacitors around them. Every transistor finger is its own instance with the AD, AS, PD and PS of a plain row, and there is no ideal element, behavioural source or ``m=`` in it (``tests/test_vtc.py``). The whole VTC is not laid out yet, so every figure below is from the schematic.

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
     - reference current into the diode M_B (4.5 µA, ``[budget] discharge_current_ua``), whose gate is NB
   * - RST, SAMPLE, START
     - phases, buffered inside the block, so the benches drive them from ideal sources with 100 ps edges
   * - OUTP, OUTN
     - low while START is low, rise once when their node falls back through VCM
   * - VDD, VSS
     - 1.8 V and 0 V. The rows hold at VDD = 1.8 V. At ss and −40 °C, with the plates at VCM and 1.0 pF, the ramp bench still meets the time gain and INL rows with VDD 5 % low (38.5 ps/mV, 0.247 LSB at 1.71 V), and the time gain row fails 10 % low (6.1 ps/mV at 1.62 V), where the reset and sampling switches at VCM are nearly off; tt and 27 °C and ff and 125 °C hold 10 % low (57.9 and 64.0 ps/mV, ``studies/supply_low.txt``). The crossings were not run off 1.8 V.

PD is added with the power-down step.

Operation
---------

During RST each S node is tied to VCM and both detector stages of each side are auto-zeroed, the second stage released about 0.17 ns after the first through a delay of two inverters at 0.42/0.3 µm, so that it takes up the first stage's release step and is open before SAMPLE rises. SAMPLE then shares each top plate with its S node for 6 ns. When SAMPLE falls, the lift latch sets and its drivers step the bottom plates of both C_LS and of the P side's C_PED from VSS to VDD, which lifts S by V_LS, and the P side by the pedestal as well. START rises 3.5 ns later and stays high for 21 ns, the steering pairs move the mirror currents from VCM into S, and S falls at I_D / C_S (about 11.5 mV/ns). RST then holds S at VCM for the 19 ns to the next SAMPLE. The first detector stage crosses its stored threshold when S returns to VCM, and the output gate raises OUT while START is high.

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
     - 1 × 4 / 8; 1 × 4 / 8 a side; 2 × 1 / 0.15
     - NB mirror at 1:1 and the always-on outputs, steered into S or VCM
   * - C_S, C_LS, C_PED and its N-side dummy (``vtc_cap``)
     - sample, level_shift_p and level_shift_n (equal), pedestal
     - 10.435², 2.755², 1.53² µm (224, 17, 6 fF)
     - sampled node, lift and pedestal
   * - sampling switch, each side
     - sample_n, sample_p
     - 2 × 10 / 0.15 and 2 × 2 / 0.15, with dummies of 2 × 5 and 2 × 1 on S
     - NMOS-dominant transmission gate from the top plate to S
   * - reset gate, each side
     - reset_n, reset_p
     - 4 × 5 / 0.15 each
     - transmission gate from S to VCM, as many fingers as its offset share and its time constants in RST at the slowest corner need
   * - RST input buffers, two inverters
     - reset_driver_n, reset_driver_p
     - 2 × 3 / 0.15 and 4 × 3 / 0.15
     - RST_B and RST_I, which drive the reset gates and the auto-zero switches; one finger for every two fingers of a reset gate
   * - coupling capacitors, each side
     - coupling_first, coupling_second
     - 21.715² and 4.325² µm (956.2 and 40.1 fF)
     - S to the first stage, first stage to the second
   * - load of detector stage 1, each side
     - first_load
     - 1² µm (2.64 fF)
     - narrows stage 1's noise band (``doc/noise.rst``)
   * - detector stage 1, each side
     - detector_n, detector_p
     - 3.825 × 1 / 2 and 7.855 × 1 / 0.2
     - low-skew inverter, auto-zeroed during RST
   * - detector stage 2, each side
     - second_n, second_p
     - 0.42 × 1 / 0.5 and 0.64 × 1 / 0.15
     - low-skew inverter, auto-zeroed until about 0.17 ns after RST_I falls, before SAMPLE_I rises
   * - auto-zero switches, four
     - zero_n, zero_p
     - 0.42 × 1 / 0.15 each
     - transmission gates from each stage's input to its output
   * - input buffers (SAMPLE, START), ZERO2_B, LIFT_B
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

The detector stages are plain self-biased inverters, as in the feasibility decks, and not biased from NB as the plan has them. Both ways of biasing them from NB that were tried failed on the ramp bench, and the design review (Review of the whole-VTC schematic) gives the figures. Their size sets their current. ``tisko size`` puts stage 2 at the least NMOS width with its threshold at VCM (7.5 µA at tt and 27 °C) and stage 1 at the widest PMOS that keeps a gain of 35 and the least current that keeps both its delay at ss and −40 °C within 2.0 ns under its noise load and its offset share there within 1 mV (21.7 µA, set by the offset share, against the 7.25 µA that the delay mismatch share at tt and 27 °C alone would ask, ``doc/sizing.rst``). The block then draws at most 121.8 µA, at ff and 125 °C (``signoff run signoff/vtc.toml`` on the commit that carries this page).

Benches
-------

``benches/ramp.sp`` models each top plate as ``cdac_pf`` to ground, charged during RST by an ideal source through an ideal switch to VCM + ``plate_cm_mv`` ± V_res/2 and released 1 ns before SAMPLE. One transient runs a warm-up conversion at 0 mV and then the 11 residues from −25 to +25 mV, one every 50 ns, and writes START, OUTP, OUTN and the two plate sources to ``ramp.txt``. The control block reads the circuit's temperature and steps at 30 ps at −40 °C and at 40 ps otherwise, both with trtol=1, and the mc bench does the same (``studies/step_by_temperature.txt``). The post script ``python -m tisko.conversions ramp.txt`` finds each START window, takes the residue from the plate sources at its rise and the first rising crossing of VDD/2 of each output inside it, and prints time_gain_ps_per_mv, inl_lsb, margin_ns (the least time from the later edge to the fall of START) and missing_edges (conversions after the warm-up without both edges, which are left out of the fit). Each output is loaded with 10 fF.

``benches/power.sp`` runs three conversions at V_res = 0 and averages the currents of the VDD, VCM and IBIAS sources over the fourth period, from one rise of SAMPLE to the next. It prints each share and their sum, supply_current_ua.

Rows of the project's own configuration run the ramp bench with both plates at VCM − 42 mV and VCM + 42 mV (``plate_cm_mv``) and at 1.25 pF (``cdac_pf``), and hold time gain ≥ 30 ps/mV, INL ≤ 0.5 LSB, missing_edges = 0 and margin_ns ≥ 2 ns in each. The fault ``mirror_w_doubled`` (``tests/faults/mirror_w_doubled.patch``) doubles the W of the discharge outputs in a copy of the record and must fail the time gain row.

Results at 15 corners
---------------------

.. include:: vtc_corners.rst

These figures come from ``signoff run signoff/vtc_characterisation.toml`` (``make characterise``) at 89c41ef, on the schematic of vtc. CI runs the locked rows at the same 15 corners, the interface-end conditions at five of them and the noise row at tt_room and the five hot corners. The least time gain is 61.13 ps/mV at sf_hot with the plates 42 mV below VCM, and the largest INL 0.095 LSB at ss_cold with the plates 42 mV below VCM and 1.25 pF (0.037 LSB at the locked conditions, ss_cold). The least margin is 5.18 ns at ss_cold with the plates 42 mV above VCM and 1.25 pF, where S starts highest, the ramp is longest and stage 1 is slowest under its load. The supply current runs from 36.9 µA at ss_cold to 121.8 µA at ff_hot, because the detector inverters are self-biased. On one noise realisation (seed 1 of the bench's sources) the noise is 0.402 mV to 0.520 mV rms (ff_hot). At the hot corners most other realisations of the same bench read higher, some over the row (``doc/noise.rst``, Mending), so there the noise lies at the 0.6 mV row and not inside it. The offset over 40 samples at each corner (row ``offset_corners``) lies within −4.22 mV (sf_cold) to 5.75 mV (ss_cold), and its σ runs from 0.887 mV (tt_hot) to 1.618 mV (ss_cold).

The mc bench (``benches/mc.sp``) converts −20, 0 and +20 mV after a warm-up conversion at 0 mV, and its post script (``python -m tisko.conversions --offset mc.txt``) prints offset_mv = ΔT(0)/G − V_PED, with G fitted from the sample's own three points and V_PED the record's ``[constant] pedestal_residue_mv``. A sample with a missing edge prints no offset and fails. Over the 40 samples at tt and 27 °C the offset has a mean of −0.091 mV and σ 1.040 mV (−3.21 mV to 3.03 mV for mean ± 3σ), and at ss and −40 °C a mean of 0.891 mV and σ 1.618 mV (−3.96 mV to 5.75 mV, row ``offset_ss_cold``), where stage 1 is slowest and its delay mismatch largest (both from ``signoff run signoff/vtc.toml`` on the commit that carries this page). At 1.25 pF the pedestal referred to the residue is lower, and the characterisation's row there reads −5.03 mV to 0.87 mV (89c41ef). The fault ``ls_unequal_l`` (``tests/faults/ls_unequal_l.patch``) makes the P side's C_LS 10 % longer and moves the offset to 6.13 mV to 12.53 mV, and ``mirror_w_doubled`` takes the time gain to 27.80 to 30.61 ps/mV over the 15 corners, under 30 ps/mV at eight of them (``signoff run signoff/vtc.toml`` on the commit that carries this page).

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
     - 51.1 ps/mV (C_S 299 fF, α 0.770, I_D 4.50 µA)
     - 67.6 ps/mV
   * - supply current
     - IBIAS plus the VDD and VCM currents of the reset point, which stand for the whole period because the detector inverters never leave their high-current region (S moves only about 100 mV about VCM)
     - 68.9 µA
     - 66.6 µA

Both must agree within 15 %. The calculated gain is 24 % low, because it leaves out the junctions and gate overlaps of the switches on S and stage 1's gain, and the test stands as a listed miss (``tests/test_vtc.py``). The prediction of ``tisko size`` counts the switches that are off by their C_dd, the sampling switch's half-size dummies, which are on from the fall of SAMPLE, by their channel and both junctions, and stage 1's input by its C_gg and its C_gd times the gain of the auto-zeroed stage; it reads 0.921 (tt_room) to 0.961 of the bench at the 15 corners (``tisko compare`` on ``signoff run signoff/vtc.toml``). ``studies/node_capacitance.txt`` holds each part of that node against ngspice at VCM: 389.8 fF against 424.8 fF, of which 20.7 fF is stage 1, whose PMOS finger of 7.855 µm lies in a model bin above the tables' widest finger of 5 µm, so that the tables give its gain as 35 against 50, and 7.1 fF is the steered source, whose drain node follows S through the conducting steering switch.
