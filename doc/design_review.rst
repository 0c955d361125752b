Design review
=============

The plan of the VTC went to a design review before any design work started. The reviewers had no part in the plan and were given only the specification and the plan. The plan was then fixed, and the table below records each finding, the case that failed, what the plan does now and what covers it.

vtc_cap and vtc_source are drawn by our gdstk generators and pass drc, lvs and pex in the sign-off command, with the planted faults poly_spacing (must fail drc) and cap_node_short (must fail lvs). The whole VTC exists as a schematic (``doc/vtc_schematic.rst``), its ramp and power benches run at the 15 corners on it and its mc bench at tt and at ss and −40 °C, with the planted faults mirror_w_doubled (must fail the time gain row) and ls_unequal_l (must fail the offset row). The noise bench runs at the 15 corners on the schematic and the transient noise bench at tt and 27 °C and the five hot corners in CI, and every row runs at all 15 corners in the characterisation (``make characterise``, ``doc/noise.rst``). The wake bench is not built yet, so its rows name the pending row that will build what covers it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 16 34 7 25 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Ordinary operation 1, reset during sampling
     - S stayed tied to VCM through a 2 kΩ reset switch while a 1 kΩ switch shared the 1 pF top plate with 0.4 pF. S kept only 0.138 of its intended step and G fell from 33 to 6.4 ps/mV.
     - high
     - S is reset by its own RST input. RST, SAMPLE and START never overlap, with at least 0.3 ns from one falling edge to the next rising edge.
     - ``signoff run signoff/vtc.toml`` (ramp bench at 15 corners on the schematic, rows time_gain, inl, missing_edges and margin) and ``tests/test_vtc.py`` (time gain of the ramp bench against α·C_S/I_D within 15 %); the extracted netlist in pending vtc:spec:time_gain
   * - Ordinary operation 2, enable switch kicks S and NB
     - A drain-side enable on the W 23, L 20 output device pulled S from 0.95 V to 0.49 V within 0.3 ns and left no ramp. A source-side switch left I_D 23 % low and pumped NB at every conversion.
     - high
     - The mirror outputs are always on and the current is steered into S or into a dump node at VCM. The steering pairs into SP, SN and DUMP are drawn in vtc_source.
     - ``signoff run signoff/vtc.toml`` (ramp bench at 15 corners on the schematic, rows time_gain, inl, missing_edges and margin) with the steering pairs of vtc_source and ``tests/test_vtc.py`` (time gain against α·C_S/I_D within 15 %); the predicted time gain in ``tisko compare`` within 10 % at 15 corners
   * - Ordinary operation 3, NB settling at the offset size
     - The offset-sized mirror took 748 ns to reach 2 % of I_D without a boost, and 138 ns to 397 ns with a tuned 10× boost. Its small-signal limit C_gg/gm alone is about 39 ns.
     - high
     - The short swing allows a mirror of about W 8 µm, L 8 µm with about 1 pF on NB, and NB is isolated in power-down. The sizing predicts NB settling at every corner from the delay tables. vtc_source draws the mirror at four 2 µm fingers with L 8 µm.
     - the bias equations of ``tisko size`` (Review of the detector and bias equations); pending unbuilt:pd:wakeup and vtc:spec (wake bench, wakeup row)
   * - Ordinary operation 4, output edge polarity
     - S falls, and an even number of inversions then gives a falling output. A rising-edge measure found only the reset edge, which is the same on both sides, and G read near zero.
     - high
     - The stage count gives a rising edge on OUTP and OUTN. The pin table, the benches and the Verilog-A view all use rising edges.
     - ``tests/test_conversions.py`` (a falling edge is not taken, swapped outputs give a negative gain) and the ramp bench's positive gain at 15 corners; the Verilog-A view in pending unbuilt:view:veriloga
   * - Ordinary operation 5, noise estimate spread
     - trnoise does not repeat, and 30 conversions spread the estimate by about 13 %. A true 0.52 mV at 125 °C read above the 0.6 mV limit in about 11 % of runs at each hot corner.
     - high
     - The noise bench takes at least 100 conversions, and the design keeps its true noise at or under 0.45 mV at 125 °C.
     - ``signoff run signoff/vtc.toml`` (tnoise bench at 15 corners on the schematic, 100 conversions at 0 mV, the sources drawn with a fixed seed, so the figure repeats exactly and its 7.1 % spread is that of the estimate, not of the run) and ``doc/noise.rst``. The 0.45 mV target is missed (0.64 mV to 0.67 mV at the hot corners, Review of the noise benches); pending vtc:spec:noise*
   * - Limits 1, mirror switching moves G and wake-up
     - With an enable switch NB jumped from 0.921 V to 1.024 V at every START edge, the ramp current was 18.1 µA instead of 15 µA and G was 8 % low. The first valid conversion came at 283.5 ns even with NB preset.
     - high
     - Current steering as for Ordinary operation 2, drawn in vtc_source.
     - ``signoff run signoff/vtc.toml`` (ramp bench at 15 corners on the schematic, rows time_gain, inl, missing_edges and margin); the wake bench in pending unbuilt:pd:wakeup
   * - Limits 2, the NB remedies do not shorten settling
     - A boost shortens only the slew, and a reference smaller than the outputs gives a time constant of (2N+1)·C_out/gm. With NB grounded in power-down the first four conversions had no crossing and the first valid one ended at 483.5 ns.
     - high
     - NB is isolated in power-down. The wake bench runs after a short and after a drained sleep, and counts a conversion with a missing edge as invalid (post script or may_fail) instead of voiding the run.
     - pending unbuilt:pd:wakeup and vtc:spec (wake bench, wakeup row)
   * - Limits 3, noise row at 125 °C
     - Every term of the 0.45 mV budget was thermal and worked at 27 °C, which gives 0.52 mV at 125 °C. The 30-conversion estimate then crossed 0.6 mV in 10.7 % of runs per hot corner and in 43 % of CI runs over the five hot corners.
     - high
     - As for Ordinary operation 5. The noise budget is now worked at 125 °C (0.44 mV in total).
     - the tnoise bench at 15 corners and the prediction at every corner (``tisko compare`` after ``signoff run``, ``tests/test_noise_prediction.py``); the noise row is missed at the five hot corners by 0.04 mV to 0.07 mV, pending vtc:spec:noise*
   * - Limits 4, ramp overruns START at sf and 125 °C
     - A low-skew inverter had its threshold at 0.457 V at sf and 125 °C. With α 0.5 the P ramp took 29 ns without level shift and 35 ns with 0.1 V of it, and OUTP never fired before START fell at 30 ns.
     - high
     - The auto-zeroed detector crosses at VCM and the swing at S is tens of millivolts, which keeps the ramp between 3.1 ns and 5.2 ns at the starting point. The sizing reports the ramp and the detector delay at all 15 corners and both ends of the range.
     - ``signoff run signoff/vtc.toml`` (ramp bench at 15 corners on the schematic, rows time_gain, inl, missing_edges and margin): the least margin before START falls is 2.87 ns, at ss_cold with the plates 42 mV above VCM; the detector delay at the 15 corners in ``doc/sizing.rst``
   * - Limits 5, output polarity
     - The same case as Ordinary operation 4.
     - medium
     - As for Ordinary operation 4.
     - as for Ordinary operation 4
   * - Budgets 1, level shift, time gain and ramp together
     - With C_S 0.5 pF, α 0.667 and C_LS 0.11 pF the swing at S was 0.76 V, and T_ramp = G·swing/α came to 34 ns at 30 ps/mV, past the end of START. The discharge and reset current rows also described different designs and counted the same charge twice.
     - high
     - The identity T_ramp = G·swing/α is part of the plan, and every budget comes from one design point that the sizing step recomputes. The level shift was first cut to about 40 mV and later raised to 70 mV (Review of the revised plan 1). The starting point (C_S 0.40 pF, C_LS about 16 fF, C_PED about 6 fF) is in designs/vtc.toml.
     - ``signoff run signoff/vtc.toml`` (ramp bench at 15 corners on the schematic, rows time_gain, inl, missing_edges and margin) and ``tests/test_capacitance.py``; the equations of ``tisko size`` (Review of the sizing step)
   * - Budgets 2, mirror offset against NB wake-up
     - At a 2.5 pF gate net the mirror alone gave 2.0 mV σ of offset, and the 1.0 mV share needed L 20 µm and 290 ns to 505 ns of settling to 0.1 %. Wake-up is read on the 50 ns grid, so the conversion that starts at 150 ns must already be valid and the apparent margin was not there.
     - high
     - The short swing divides the mirror share by about six, and a W 8, L 8 mirror meets 0.5 mV. NB is budgeted to reach the ±0.5 LSB criterion (about 1.3 % of I_D) by 150 ns. The mirror is drawn at that size in vtc_source.
     - ``signoff run signoff/vtc.toml`` (mc bench at tt, 40 samples on the schematic: offset mean ± 3σ from −2.59 mV to 2.84 mV) and the discharge-source term of the offset prediction (``tests/test_offset_prediction.py``, ``doc/offset_prediction.rst``); pending vtc:spec:wakeup and unbuilt:pd:wakeup (wake bench); the bias equations (Review of the detector and bias equations)
   * - Budgets 3, low-skew inverter too large and slow
     - A small inverter showed 9.55 mV σ of threshold over 40 mismatch samples, 20 mV at the residue. Sizes that met the 1.0 mV share needed 0.52 pF to 0.56 pF of gate and 13.5 ns to 46 ns of delay.
     - high
     - A two-stage auto-zeroed detector whose stages are low-skew inverters. The feasibility circuit of the review gave 1.94 mV σ with two stages and 4.8 mV with one, against a 1.0 mV budget, so the detector sizing is the main task of the offset study.
     - ``doc/offset_study.rst`` (σ against stage current and input area, 40 samples a point, ``studies/offset_study.py``), ``signoff run signoff/vtc.toml`` (mc bench, offset row on the schematic, σ 0.904 mV) and the detector equations and terms of ``tisko size`` (Review of the detector and bias equations)
   * - Budgets 4, CI time
     - The table summed to 46 min against the 45-minute target, counted no model loads, and left out the mismatch table and the pytest offset comparison. One transient noise run took 28 s on a schematic.
     - medium
     - The mismatch table and the offset comparison use many mismatched instances in one process, and the trnoise step comes from the .noise bandwidth. The rebalanced table comes to 49 min, inside the 60-minute limit, and the noise bench is timed on an extracted netlist as soon as one exists.
     - ``tisko tables`` (exactly 6 model loads, one per ngspice process, printed at the end of every build; wall time on 2 and on 8 cores in ``doc/device_tables.md``, Runs), the CI time of every closing note (``.ci/run`` on 2 cores took 1368 s at 4e5d2af, of which the ramp and power benches took 745 s in spec and most of the 336 s of faults; the mc bench then added 80 samples to spec, 40 to faults and 40 to pytest, about 11 s of one core each). With the noise benches, ``.ci/run`` on a clean clone at 2faee91 with an empty HOME on 2 cores of an otherwise idle machine took 2363 s, inside the 45-minute target: pytest 160 s (the mc rerun gone), spec 1707 s, of which the tnoise bench took about 1100 s at 15 corners, and faults 300 s. At 4251856, with another sign-off run on the machine's other six cores, the same took 2784 s. Counted in conversions that is about 3,075 (ramp 720, power 60, mc 320, tnoise 1,635, faults 340) against the plan's 3,550 with the wake bench
   * - Budgets 5, capacitor mismatch
     - With C_LS 0.11 pF the MIM mismatch gave 0.55 mV at the residue against a share of 0.3 mV.
     - medium
     - The short swing needs a far smaller C_LS (about 16 fF for the 70 mV lift), and the capacitor share is 0.2 mV. The pedestal capacitor on P has an equal dummy on N with its bottom plate at VSS, which keeps the parasitics of the two nodes equal. Both are drawn in vtc_cap.
     - ``tests/test_capacitance.py`` (capacitor values against ngspice), the mc bench in ``signoff run signoff/vtc.toml`` (the kit's MIM mismatch is drawn in every sample), the capacitor terms of the offset prediction (``doc/offset_prediction.rst``) and the fault ls_unequal_l (a 10 % longer C_LS on P, caught by spec:offset/schematic at 6.81 mV to 12.32 mV)
   * - Review of the revised plan 1, N node too close to VCM
     - For a positive residue the N node sits below VCM during sampling and its detector has already tripped. With 31 mV of lift the N ramp lasted about 1.5 ns, shorter than the recovery, and INL reached 0.55 LSB at ss_cold (2.25 LSB at ss and −40 °C with an 8 µA detector).
     - high
     - A latch set by the fall of SAMPLE and cleared by RST applies the lift 2 ns before the current starts, and V_LS is 70 mV net of the switch injection. The sizing runs the ramp at ss_cold. The C_LS of the starting point is in designs/vtc.toml.
     - ``signoff run signoff/vtc.toml`` (ramp bench at 15 corners on the schematic, rows time_gain, inl, missing_edges and margin) and the project rows at VCM ± 42 mV (INL at most 0.076 LSB, at ss_cold 42 mV below VCM)
   * - Review of the revised plan 2, sampling switch settling
     - A 1 µm + 1 µm gate measured 11.0 kΩ at tt and 54.1 kΩ at ss and −40 °C, α reached about 0.69 of its ideal value, G fell to 21.6 ps/mV and the offset mean moved by 29 mV. A 24 µm gate settled but dropped S by 17.7 mV to 24.9 mV when SAMPLE fell.
     - high
     - SAMPLE lasts 6 ns, and the switch is NMOS-dominant with half-size dummies and sized at ss and −40 °C. G and V_PED use the α reached in 6 ns. The injection step is counted in the lift and its mismatch in the offset budget.
     - ``signoff run signoff/vtc.toml`` (ramp bench at 15 corners on the schematic, rows time_gain, inl, missing_edges and margin) and ``studies/vtc_sizes.py``: an 8 µm sampling nfet gave 28.1 ps/mV at ss_cold with the plates 42 mV above VCM, the 16 µm of the design 34.5 ps/mV; the mc bench in pending vtc:spec:offset
   * - Review of the revised plan 3, supply current at ff and 125 °C
     - Self-biased inverter stages drew 2.0 to 2.45 times more at ff and 125 °C than at tt and 27 °C, and the output buffers idled at their threshold through RST. With 8 µA detector stages the block drew 77.5 µA at tt and 181 µA at ff and 125 °C, against 150 µA.
     - high
     - The detector stages are biased from the NB mirror, the output gate is a NAND with START, and the current is budgeted at ff and 125 °C (96 µA with the detector always on).
     - ``signoff run signoff/vtc.toml`` (power bench at 15 corners on the schematic, at most 97.4 µA at ff_hot with the detector current of the offset study) and ``tests/test_vtc.py`` (power bench against the branch currents of the reset point within 15 %). The detector stages are self-biased, not biased from NB (Review of the whole-VTC schematic)
   * - Review of the revised plan 4, detector current against offset
     - At 8 µA per stage the feasibility offset was σ 3.27 mV, a mean ± 3σ of about 10 mV against ±6 mV. About 19 µA per stage gave 1.94 mV.
     - high
     - The stages are biased at about 15 µA and the delay mismatch is budgeted at σ ≤ 36 ps. The detector offset study with real switches comes first in the sizing, before the current and timing budgets are frozen.
     - ``doc/offset_study.rst``: with real switches σ was 1.57 mV at 6 µA and 0.90 mV at 10 µA a stage 1 (area ×1), and the design takes 10 µA (stage 2 5.7 µA, self-biased, see Review of the whole-VTC schematic), which gives mean ± 3σ from −2.59 mV to 2.84 mV and 97.4 µA at ff_hot in ``signoff run signoff/vtc.toml``; the σ predicted from the contributors in ``tests/test_offset_prediction.py`` (0.983 mV against 0.904 mV measured, on the record of the offset study); the detector equations of ``tisko size`` (Review of the detector and bias equations)
   * - Review of the revised plan 5, outputs tripped outside START
     - For a positive residue OUTN was high before START, fell at START and rose again at the crossing. A TDC that starts on the first rising edge would take the false edge.
     - medium
     - OUTP and OUTN are gated by START, stay low outside it and rise once. The benches and the Verilog-A view use that definition.
     - ``signoff run signoff/vtc.toml`` (ramp bench at 15 corners on the schematic, rows time_gain, inl, missing_edges and margin) (every output edge is the first rising edge inside START) and ``tests/test_conversions.py``; the Verilog-A view in pending unbuilt:view:veriloga

No requirement was eased. The offset row is the tightest part of the design, because the detector share of 1.0 mV is below the 1.9 mV that the feasibility circuit reached and its current is bounded by the supply budget at ff and 125 °C. NB settling after a drained sleep passed with little margin and is watched in the wake bench.

Second review of the plan
-------------------------

A second look at the plan raised three cases at the interface to the CDAC and in the wake-up figure. The schematic runs of the feasibility circuit for these cases go in ``doc/second_review_cases.rst``.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Rule taken into the design
     - Covered by
   * - Common mode of the top plates. With both top plates 42 mV below VCM, both S nodes start about 30 mV low and the 70 mV lift acts as 40 mV. The N ramp at +25 mV is then too short at ss and −40 °C. In the feasibility circuit with the plan's 70 mV lift and 2 ns gap, INL at ss and −40 °C rose from 0.020 LSB to 0.185 LSB, and without the gap it reached 1.16 LSB with five N edges missing.
     - high
     - The ramp bench also runs with the top plates at VCM ± 42 mV, and V_LS and the START time are sized at the lowest top-plate common mode.
     - the project rows time_gain_cm_low, inl_cm_low, missing_edges_cm_low, margin_cm_low and their cm_high twins, alone and with 1.25 pF, in ``signoff run signoff/vtc.toml`` (15 corners on the schematic), V_LS sized at the lowest common mode by ``tisko size``, and ``doc/second_review_cases.rst``
   * - CDAC capacitance above 1.0 pF. A 2.0 pF top plate raises α from 0.71 to 0.83 and the pedestal at the residue falls from 35 mV to about 30 mV. With −25 mV of input and −6 mV of offset ΔT turns negative, and the time gain rises by about 17 %. The feasibility circuit at tt gave 14.2 % more gain and 8.3 mV less pedestal at 2.0 pF.
     - high
     - The top-plate capacitance is an interface value with an upper bound as well as the lower one, and the ramp and mc benches also run at the largest value, where V_PED must stay above 31 mV.
     - the project rows time_gain_cdac_max, inl_cdac_max, missing_edges_cdac_max, margin_cdac_max and offset_cdac_max in ``signoff run signoff/vtc.toml`` (15 corners on the schematic, the offset over 40 samples at tt), the crossing runs with MIM plates, and ``doc/second_review_cases.rst``; the CDAC sizing in pending unbuilt:sizing:cdac_unit
   * - Input of the wake-up figure. A bias error scales ΔT = G·(V_res + V_PED), while the criterion is a fixed 0.78 mV times G. A 2 % error passes at mid-scale (0.7 mV) and fails at +25 mV (1.2 mV). In the feasibility circuit a 2 % step of the bias moved ΔT by 1.64 criteria at 0 mV and 2.23 at +25 mV, against 1.68 and 2.31 by calculation.
     - high
     - wakeup_ns is taken at V_res = +25 mV, after both the short and the drained power-down.
     - pending unbuilt:pd:wakeup and vtc:spec:wakeup (wake bench, wakeup row), and ``doc/second_review_cases.rst``

Review of the flow
------------------

A first review of the flow itself, before any bench measures the VTC, found three faults in what tisko writes. The figures are from the build of the commit that carries this section and from ``signoff run signoff/vtc.toml`` on it.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Junction areas. The netlists gave each finger only W and L, so a simulation before extraction had no drain or source junction, while Magic's extraction adds them from the drawing. An ngspice AC run of vtc_source at tt, 0.9 V on SP and STEER high (``studies/junction_sp.sh``, output in ``studies/junction_sp.txt``), read 4.08 fF on SP without them and 5.25 fF with them.
     - medium
     - Every finger carries AD, AS, PD and PS from the diffusion that mos_row draws (devices.junctions), a column between two gates split between its fingers and the perimeter counting the gate edge. vtc_source carries 10.76 µm² in all. Magic's extraction gives the same area and perimeter on every net but VSS, where it lists 9.30 µm² against 5.08 µm² drawn: it puts the net's whole diffusion on one dummy finger and each finger's share on the rest again. That junction lies between VSS and the substrate and carries no voltage. Signoff hands netgen its own netlists with device classes and no properties, so LVS does not compare these values.
     - ``tests/test_junctions.py``: the sums per net of vtc_source and tisko_devices against the diffusion measured in the GDS with gdstk within 2 %, a netlist without the areas and one that gives a shared column to both fingers must fail
   * - ``--record`` after the stage. ``tisko netlist --record FILE`` was refused as an unrecognised argument; only ``tisko --record FILE netlist`` worked.
     - low
     - Both places are accepted; a record given in both is refused.
     - ``tests/test_record.py``: both forms of both stages, with a good, a missing and a garbled record
   * - Cell names. mos_row named a cell from its sizes and its column pattern, so two rows with one pattern and other nets, or one pattern with and without dummies, got one name, and a guard ring's name left out a ring width other than the tap width. A GDS keeps one cell a name.
     - medium
     - The name carries the dummy count, the pattern and its nets in strip order, and a ring width other than the contacted tap. The layout writer refuses a library with two different cells under one name.
     - ``tests/test_devices.py``: two rows with other nets keep two cells in one library, the dummy count, strip order and ring width change the name, and a library with one name twice is refused

Review of the device tables
---------------------------

Building the gm/ID, delay and mismatch tables turned up the following. The figures are from the table build and the pytest run of the commit that carries this section.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - One thread per ngspice run. Our decks asked for it with ``option numthreads=1``, which is not an ngspice option, and a table sweep ran at 184 % CPU with it.
     - medium
     - Every deck that tisko writes or commits sets ``set num_threads=1``, which brought the same sweep to 96 % CPU. The studies were rerun with it and gave byte-identical outputs.
     - ``tests/test_tables.py`` (every table, check and capacitance deck)
   * - Gate capacitance. ngspice's ``cgg``, ``cgs`` and ``cgd`` of a BSIM4 device leave out the overlap capacitances (``cgso``, ``cgdo``, ``cgbo``), about 15 % of C_gg for an nfet of W 1 µm and L 0.5 µm in saturation.
     - high
     - The tables add the overlaps to C_gg, C_gs and C_gd, and the gate-drain overlap and the drain junction to C_dd.
     - ``tests/test_tables.py``: C_gg of the table against an AC drive of the gate
   * - Series resistance. The kit gives every finger nrd = nrs = 0.14/W squares of its rsh, and ngspice puts these resistances between the terminals and BSIM4's internal nodes, where ``cgg``, ``cgs``, ``cgd`` and ``cdd`` are taken. In strong inversion the channel current moves the internal source against the driven gate, so the sum of the parts read C_gg high against an AC drive of the gate: 4.1 % for a pfet of W 0.42 µm and L 0.15 µm at 1.4 V (218 Ω at each side of the nfet, 783 Ω of the pfet), 2.1 % for the nfet, and up to 17 % in C_dd in triode.
     - medium
     - The tables take C_gg, C_gs, C_gd and C_dd at the terminals from the internal capacitances, g_m, g_ds, g_mb and the two resistances, which the sweep reads from each instance once. They agree with an AC drive of each terminal within 0.01 % in C_gg, C_gs and C_gd, and within 0.3 % in C_dd.
     - ``tests/test_tables.py``: C_gg against an AC drive of the gate at 1 MHz, within 1 %, at a weak- and a strong-inversion point of each device
   * - Interpolation. scipy's cubic fit on the grid solves to an absolute tolerance and returned zero for every capacitance, and the coarse V_SB steps gave 2 % to 3 % error in I_D and g_m near threshold.
     - high
     - Each slice is scaled to order one before the fit, and a line of values that stays positive is interpolated along V_SB in its logarithm. The look-up now agrees with a direct operating point within 0.7 % in I_D, g_m, g_ds and C_gg at the ten biases tried.
     - ``tests/test_tables.py``: both devices, two fingers, between sweep points on every bias axis, within 1 %
   * - Corner names. In this kit the corner called fs raises the nfet threshold by 27 mV (``parameters_fet_fs.spice``) and gives the slowest nfet and the fastest pfet, the opposite of what the header of ``sky130.lib.spice`` says, and sf the reverse.
     - medium
     - Every figure is taken over all 15 corners by value, never by the corner's name, and the sizing steps pick their worst corner with ``lookup.extreme``.
     - ``tests/test_tables.py``: the least nfet current of the 15 corners is at fs and the greatest at sf
   * - g_m/I_D of the pfet. The kit's pfet has a second rise of g_m/I_D a little below threshold, so at L 0.15 µm 15 /V is met at three values of V_GS.
     - medium
     - A look-up by g_m/I_D takes the highest V_GS at which g_m/I_D falls through the value.
     - ``tests/test_tables.py``: the pfet at 15 /V lands between 0.6 V and 0.65 V
   * - Cost of mismatch instances. Each instance of the kit's subcircuit carries its own copy of the 48 model bins, about 1 MB, and the run time grows faster than the count (17 s for 1,200 instances, 83 s for 2,400).
     - low
     - The mismatch process holds the 200 instances a point that the tables need, at four lengths and one width for each device type (1,600 instances, 1.6 GB).
     - the peak memory that ``tisko tables`` prints for every process

Review of the whole-VTC schematic
---------------------------------

Drawing the whole VTC with transistors in place of the feasibility decks' ideal switches and bias changed the detector and the output gate. The figures are from ``studies/vtc_sizes.py`` (output in ``studies/vtc_sizes.txt``) and from ``signoff run signoff/vtc.toml`` on the commit that carries this section, except those marked as one-off runs, which come from hand-edited netlists run with ``benches/ramp.sp`` during this step and are not kept as scripts.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Detector biased from NB. Inverter stages with an NB-biased tail of about 15 µA kick NB through the tails' gate-drain capacitance whenever a stage trips, because the tail leaves saturation. The N side fires first, so the P side's discharge current and its detector threshold move while P still ramps, by an amount that depends on the residue. With such tails (2 × 2.25 µm / 2 µm) under the design's stages, INL was 0.21 LSB at tt and 27 °C. With the tails fed from an ideal copy of NB it fell to 0.022 LSB, and with that copy behind 25 kΩ (a diode of about 2 µA) it rose to 0.75 LSB, so the stage threshold moves by about ΔI / g_m and the bias would have to hold to well under 0.1 % between auto-zero and crossing. A one-off run with the feasibility stage sizes gave 0.39, 0.074 and 1.0 LSB.
     - high
     - The detector stages are self-biased low-skew inverters, as in the feasibility decks, and nothing in the signal path shares NB except the two discharge outputs. Their current then follows the corner (44 µA to 121 µA for the whole block), so the stage sizes were cut until ff_hot came to 121 µA.
     - ``signoff run signoff/vtc.toml`` at 4e5d2af (INL at most 0.076 LSB at 15 corners and three input conditions, supply current at most 120.5 µA). The offset study (``doc/offset_study.rst``) then cut stage 1 to 10 µA at tt, and the block draws at most 97.4 µA at ff_hot, under the plan's 100 µA target
   * - Detector as a pair against VCM (one-off runs). A five-transistor stage (nfet pair, one input at VCM, pfet mirror, NB tail) is immune to its tail current, but its tail sat at 0.14 V at tt and 27 °C and fell out of saturation. With the plates 42 mV below VCM the first stage, saturated during sampling, had not recovered 2 ns after the lift, and OUTN rose at the rise of START (time gain read as 127 ps/mV, INL 12 LSB).
     - high
     - Not used, as above. The pfet, nfet and tail stack needs about 1.75 V at ss and −40 °C.
     - the ramp bench rows at VCM − 42 mV, through the self-biased stages
   * - Crossings. The ramp and power benches ran once on the schematic at the four crossings of ``signoff/vtc_crossings.toml`` (``studies/crossings.txt``). The low MIM corner lowers C_S and with it the time gain, to 32.2 ps/mV at ff_hot_rc_low, the least figure of any run at VCM. The least margin was 3.14 ns (ss_cold_rc_high) and the largest current 121.9 µA (ff_hot_rc_high).
     - medium
     - None needed on the schematic. The crossings are run again on the extracted netlist once the whole VTC is laid out, and with the top plates 42 mV above VCM, where the time gain is lowest at the locked corners (34.5 ps/mV at ss_cold).
     - ``studies/crossings.txt`` and pending unbuilt:corners:crossings
   * - Reset switch at mid-rail. A 1 µm + 1 µm transmission gate from S to VCM hardly conducts at 0.9 V at cold slow corners. In a one-off run S was still 33 mV from VCM when RST fell at fs and −40 °C, an error that follows the previous conversion, and INL was 0.41 LSB there (``studies/vtc_sizes.py``).
     - high
     - 4 µm + 4 µm, which brings INL at fs and −40 °C to 0.024 LSB.
     - ``studies/vtc_sizes.py`` and the ramp bench at 15 corners
   * - Sampling switch at the upper common mode. With the plates 42 mV above VCM the nfet of the sampling switch sees less gate drive, and an 8 µm device left α short at ss and −40 °C (28.1 ps/mV).
     - high
     - 16 µm of nfet (34.5 ps/mV there), with half-size dummies.
     - ``studies/vtc_sizes.py`` and the project rows at VCM + 42 mV
   * - Output gate polarity. The plan's NAND with START and an inverter, after two inverting detector stages, makes four inversions from S and a falling output edge.
     - medium
     - A NOR of the second stage's output with STEER_B, then two inverters. It is cut off by STEER_B outside START, so it never idles at its threshold.
     - ``tests/test_conversions.py`` (only rising edges are taken) and the positive gain of the ramp bench at 15 corners
   * - Self-biased detector current. The feasibility sizes (nfet 2 µm / 0.5 µm, pfet 1 µm / 0.15 µm in both stages) took the block to 166.9 µA at ff and 125 °C, over the 150 µA row.
     - high
     - Stage 1 at 1.5 µm / 0.5 µm and 0.75 µm / 0.15 µm, stage 2 at 1 µm / 0.5 µm and 0.5 µm / 0.15 µm: 120.9 µA. The margin before START falls is 2.87 ns at worst. The offset study then cut stage 1 to 1.13 µm / 0.5 µm and 0.57 µm / 0.15 µm (97.4 µA, ``doc/offset_study.rst``).
     - ``studies/vtc_sizes.py`` and the power bench at 15 corners

Review of the offset study
--------------------------

The offset study (``doc/offset_study.rst``) and the mc bench turned up the following. The figures are from ``studies/offset_study.py`` (output in ``studies/offset_study.txt``) and from ``signoff run signoff/vtc.toml`` on the commit that carries this section.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Mismatch seeds outside sign-off. Our ngspice runs had no start-up file, while sign-off's take the kit's (``libs.tech/ngspice/spinit``, HSPICE compatibility). With one seed the two drew different samples, so the mc bench's sample 1 read −0.661 mV in our run and 0.026 mV in sign-off's. A study or a pytest comparison would then have judged other samples than sign-off does.
     - medium
     - ``tisko/checks/spice.py`` writes the kit's start-up file into every run folder. Our runner and sign-off now give 0.026 mV for sample 1. The table build has its own runner and still runs without it. The second simulations of ``tests/test_tables.py`` now run with it and still agree with the tables within their tolerances.
     - ``tests/test_pdk.py`` (our runs report the kit's compatibility mode, a kit without the file is refused)
   * - The study's rule without the project rows. The least current meeting mean + 3σ ≤ 4.5 mV with the ramp at ss and ff at −40 °C and 125 °C was 6 µA with the ×4 input (3.78 mV). With the plates 42 mV below VCM that point gave 12.1 LSB of INL at sf and −40 °C, and with them 42 mV above VCM a margin of 1.15 ns at ss and −40 °C, because the slower detector has not recovered from sampling when the ramp arrives.
     - high
     - The pick also holds every project ramp row at the 15 corners, which gives 10 µA with the ×1 input. No current between 6 µA and 10 µA was run, because the INL at VCM − 42 mV climbs from 0.338 LSB at 10 µA to 12.9 LSB at 6 µA.
     - ``studies/offset_study.txt`` (rows lines) and the project rows in ``signoff run signoff/vtc.toml`` (inl_cm_low at most 0.338 LSB, margin_cm_high at least 2.53 ns, both at ss_cold)
   * - Less margin at the cold corners. With the detector at 10 µA the INL at VCM − 42 mV and ss_cold rose from 0.076 LSB to 0.338 LSB, and the margin at VCM + 42 mV fell from 2.87 ns to 2.53 ns. The layout will add capacitance on every detector node.
     - medium
     - None on the schematic. Both rows are the first to judge once the whole VTC is laid out. A stage current between 10 µA and 15 µA is the lever if they fail then.
     - pending vtc:spec:*_cm_low and vtc:spec:*_cm_high
   * - Offset at 1.25 pF. The pedestal referred to the residue is V_PED,node/α, so a larger top plate lowers it by 2.1 mV, and the row at 1.25 pF is measured against the same V_PED. Its mean is −2.03 mV and mean ± 3σ reaches −4.61 mV, the least margin of any offset figure.
     - medium
     - None needed; the row holds with 1.39 mV to spare. A smaller C_PED would shrink the shift in proportion, but V_PED must stay above the 25 mV end of the range plus the offset.
     - the project row offset_cdac_max in ``signoff run signoff/vtc.toml``
   * - σ stops falling with current. At ×1 σ was 0.90 mV at 10 µA, 0.75 mV at 15 µA and 0.73 mV at 25 µA, so above 10 µA the detector no longer sets it.
     - low
     - None. The offset prediction puts 44 % of the variance on the discharge sources and 21 % on stage 1 (``doc/offset_prediction.rst``).
     - ``tests/test_offset_prediction.py`` (0.983 mV predicted against 0.904 mV from the 40 samples)
   * - Steering pair left out of the budget. The 1 µm / 0.15 µm steering switches set the drain of each discharge output, and their threshold mismatch moves the charge that S pays for, about 0.25 mV to 0.29 mV at the residue, as much as all the MIM capacitors together.
     - low
     - None needed at this σ. The offset prediction carries the term, and the sizing step can lengthen the pair if the budget tightens.
     - ``tisko/sizing/offset.py`` (steering term, checked by a sensitivity run)
   * - Mismatch table at one width. The table holds A_VT and A_β at W = 2 µm. The kit's nfet_01v8 model gives narrow, short devices far more mismatch than 1/√(WL) scaling does (55 mV for 0.42 µm / 0.15 µm where the table gives 22 mV), so the hand terms of the narrow NMOS devices (steering pair, auto-zero switches, output gates) are low. The mc bench draws them as the kit has them.
     - medium
     - None in this step. The table gained the 0.42 µm and 1 µm fingers at L = 0.15 µm and the 1 µm finger at L = 0.5 µm in the detector and bias step.
     - the mismatch table and ``tests/test_tables.py`` (pair Monte Carlo at 0.15/0.42 µm)
   * - Spread of 40 samples. Seeds 1 to 40 gave σ 0.904 mV and seeds 1 to 100 gave 1.020 mV (``python -m tisko.sizing.offset --sensitivity --samples 100``), so the 40 samples that sign-off judges read about 11 % low, within the spread of a σ from 40 samples.
     - low
     - None. With σ 1.02 mV the row still reads about 3.2 mV, and the study's 4.5 mV criterion was set for this spread.
     - ``doc/offset_prediction.rst`` (both sample sets)
   * - Stage 2 was zeroed into sampling. With the RST delay at 0.42/1 µm, ZERO2 fell 0.83 ns to 1.33 ns after RST_I and 0.33 ns to 0.80 ns after SAMPLE_I rose, so stage 2 stored a level of Y1 that followed the input (0.886 V, 0.862 V and 0.838 V at −20, 0 and +20 mV at tt and 125 °C). That took up to 1.6 ps/mV of time gain at the hot corners and about 0.02 mV rms of noise at 125 °C.
     - low
     - RST delay at 0.42/0.3 µm. ZERO2 now falls 0.15 ns to 0.21 ns after RST_I and at least 0.23 ns before SAMPLE_I rises when RST falls only 0.3 ns ahead of SAMPLE, at the 15 corners. Seed by seed the offset moves by 0.04 mV (σ 0.08 mV), the largest INL by up to 0.03 LSB either way and the margin by less than 0.1 ns, and the gain no longer drops at 125 °C. The table rule overstates the release margin by up to 0.04 ns for this chain and 0.24 ns for the old one, so the margin is taken from the runs.
     - ``studies/zero_release.txt``
   * - Errors in a control block. ngspice writes an error of ``let`` or ``alter`` to stderr and carries on, so a run of ours could end with exit code 0 after a failed line.
     - medium
     - ``tisko/checks/spice.py`` fails a run whose stderr holds an error line.
     - ``tests/test_spice.py`` (a bad ``let`` and a bad ``alter`` fail)


Review of the third revision
----------------------------

The review of the third revision of the plan raised five cases. The first three belong to the noise step and are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - 1, the noise budget left out the reset of S and underrated the discharge source and stage 1, which came to 0.6 mV to 0.7 mV at 125 °C against 0.6 mV.
     - high
     - The prediction (``tisko/sizing/noise.py``) carries every term of the reworked budget, with γ = 2 for the kit's ``tnoimod = 1``. The design was mended with the levers that work on noise (Review of the noise benches).
     - ``tisko compare`` (predicted against the tnoise bench within a factor of 1.4 at tt_room and tt_hot, printed at all 15 corners: ratios 0.97 to 1.13 on the commit that carries this section) and ``tests/test_noise_prediction.py`` (each term against the noise bench's static figure within a factor of 1.5 at 27 °C and 125 °C)
   * - 2, sources at the pins reach only the sampling term, so a transient bench built that way would read about 0.3 mV for a true 0.6 mV to 0.7 mV.
     - high
     - Current sources on the internal nets (discharge drains, IBIAS, both stages' outputs) with the noise bench's densities, and one charge step a conversion on S, X1 and X2 for the sampled switch noise (``doc/noise.rst``).
     - ``tests/test_noise.py`` (stage 1's density doubled over one noise realisation grows its figure by √2 within 3 %; the steps carry the sampled charges; the source file against its density in ngspice within 10 %)
   * - 3, CI time would pass 60 minutes once extraction is added.
     - high
     - KLU through ``[spice] options`` (``studies/klu.txt``: the ramp, power and mc figures agree at every corner, 6 % to 11 % faster), the tnoise bench at a 50 ps step with ``trtol = 1`` (``doc/noise.rst``: G within 0.09 % and noise within 1.8 % of the 20 ps figures at three corners, 0.57 times the cost), and the pytest rerun of the 40 mc samples replaced by ``tisko compare`` on sign-off's figures.
     - the CI time of the closing note of the noise step; the extracted netlist's cost is measured in the layout step (pending vtc:spec)
   * - 4, the comparator's decision window was outside its budget.
     - medium
     - The window joins the budget of the comparator and the CDAC's settling.
     - the comparator's sizing (Review of the CDAC and comparator equations)
   * - 5, a factor of 1.3 between the offset prediction and the 40 fixed seeds would fail a correct prediction.
     - medium
     - The factor is 1.5 for the 40-sample σ.
     - ``tisko compare`` (σ from sign-off's mean ± 3σ bounds, 0.941 mV predicted against 1.054 mV); the 100-seed run outside CI in ``studies/offset_seeds.toml`` (Review of the detector and bias equations)

Review of the noise benches
---------------------------

Building the noise benches and mending the design for noise turned up the following. The figures are from ``signoff run signoff/vtc.toml`` on the commit that carries this section unless a row names a run of its own. The attempts were one-off runs of ``tisko.noise`` and the bench runner on netlists written from variant records, at 20 ps with the default solver, and their script is not kept.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Breakpoints of ``trnoise``. A ``trnoise`` source sets a breakpoint at every sample, and with the phases' PULSE edges and a ``trrandom`` step ngspice stopped with "timestep too small" at 147.3 ns, 197.4 ns and 179 ns in three runs. Each stop repeated with a new draw, so it depended on where the breakpoints fall, not on the noise, and a sample step of 90 ps stopped where 80 ps and 100 ps ran.
     - high
     - The white sources are fixed-seed samples every 100 ps read by an XSPICE ``filesource``, which sets no breakpoint, and the charge steps are PWL sources of fixed-seed draws. The figure repeats exactly from run to run.
     - ``tests/test_noise.py`` (the source file repeats with its seed and holds its density in ngspice) and the 15 tnoise runs of sign-off
   * - Charge on X1 alone. A step put on X1 after the auto-zero opened moved ΔT 1.58 times as far as the sampled error it stood for (0.307 mV against 0.194 mV at tt and 27 °C), because an error held at the release also took the coupling capacitor's share of the charge from S.
     - medium
     - The step puts C_X1·σ on X1 and takes C_C·σ from S with the same draw. With it the steps alone read 0.283 mV against 0.287 mV from the noise bench.
     - ``tests/test_noise.py`` (the S step carries −C_C/C_X1 of the X1 step)
   * - The lift latch at DC. In the noise bench's static state the latch settled half way at ff and −40 °C (LATCH and LATCH_B at 0.83 V, LIFT at 0.87 V), its drivers put their noise on S through C_LS, and the discharge density read 17.9 pA²/Hz on P and 10.3 on N against 1.86 pA²/Hz. The tnoise figure there was 0.889 mV.
     - high
     - A 10 kΩ resistor without noise from LATCH_B to VSS sets the latch at the crossing and is opened for reset and sampling. The noise bench fails when LIFT is below 90 % of VDD at the crossing. ff_cold now reads 0.504 mV.
     - ``tests/test_noise.py`` (a LIFT of 0.87 V fails the noise bench)
   * - KLU and ``.noise``. ngspice refuses a noise analysis with ``option KLU``, which ``[spice] options`` puts in every run.
     - medium
     - The noise deck sets ``.option sparse`` after the header.
     - the noise bench run inside each tnoise run of sign-off
   * - A repeated time in wrdata. A step of a few femtoseconds at a breakpoint printed as two equal times, and the reader stopped the run.
     - medium
     - ``tisko.conversions.read`` drops a repeated time and still fails on time that goes back.
     - ``tests/test_conversions.py``
   * - Stage 2 through stage 1's gain. The static figure refers stage 2 through stage 1's gain at 1 MHz (about 21), but in the transient its continuous noise and its auto-zero step read 0.067 mV and 0.109 mV at tt and 27 °C against 0.021 mV and 0.016 mV, because stage 1 has not reached that gain when stage 2 trips.
     - low
     - None. The tnoise bench is the figure; the prediction's stage 2 term shares the static referral and is named so.
     - ``doc/noise.rst``
   * - The noise row. The design of the offset study read 0.697 mV at tt and 27 °C and 0.797 mV at tt and 125 °C, and its prediction 0.82 mV and 0.96 mV.
     - high
     - The attempts below, each one lever from that design and then together. The design takes a coupling capacitor of 903 fF (from 300 fF), stage 1 twice as wide (2.26 µm / 0.5 µm and 1.14 µm / 0.15 µm) and 7.6 fF of load on its output. It reads at most 0.583 mV at the ten room and cold corners and 0.642 mV to 0.671 mV at the five hot ones, so the row stays open with its best figure.
     - ``signoff run signoff/vtc.toml`` (tnoise at 15 corners) and pending vtc:spec:noise*
   * - Supply current after the mend. Stage 1 twice as wide draws twice the current, and the block takes 138.2 µA at ff and 125 °C against 97.4 µA.
     - medium
     - None. The specification's 150 µA holds; the plan's 100 µA target does not. Gating the detector outside RST and START remains the lever (plan, VTC circuit).
     - ``signoff run signoff/vtc.toml`` (power bench at 15 corners)
   * - A low-g_m/I_D mirror. Fingers of 0.5 µm at L 8 µm cut the discharge density from 2.07 to 0.90 pA²/Hz and the noise by 0.03 mV, but vtc_source's mirror row needs 1.7 µm fingers for its three drain strips. Fingers of 1.7 µm at L 12 µm drew and gained 0.02 mV at 125 °C, with C_NB / g_m about 1.7 times longer, which the wake-up row cannot spare (design review, budgets 2).
     - medium
     - Not taken. The mirror stays at 2 µm × 4 / 8 µm.
     - the attempts below

The attempts, at tt and 27 °C, tt and 125 °C and ff and 125 °C, with the rows they could break. The margin is the cm_high row's and the INL the cm_low row's, both at ss and −40 °C, and the current is at ff and 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 36 10 10 10 10 10 10

   * - Design
     - tt 27 °C (mV)
     - tt 125 °C (mV)
     - ff 125 °C (mV)
     - margin (ns)
     - INL (LSB)
     - current (µA)
   * - design of the offset study
     - 0.697
     - 0.797
     -
     - 2.53
     - 0.338
     - 97.4
   * - stage 1 load 20 fF
     - 0.580
     - 0.683
     -
     - 0.02, one edge missing
     - 10.2
     - 98.3
   * - stage 1 load 8 fF
     - 0.634
     - 0.724
     -
     - 1.19
     - 8.55
     - 97.8
   * - mirror 0.5 µm × 4 / 8 µm
     - 0.666
     - 0.763
     -
     - 2.51
     - 0.336
     - 97.4
   * - C_S × 1.4, I_D 10 µA for the same G
     - 0.766
     - 0.896
     -
     - 1.80
     - 0.059
     -
   * - stage 1 twice as wide
     - 0.633
     - 0.798
     -
     - 3.16
     - 0.031
     - 138.2
   * - coupling capacitor × 2
     - 0.680
     - 0.766
     -
     - 2.32
     - 0.108
     - 97.3
   * - mirror and coupling × 2
     - 0.646
     - 0.732
     - 0.763
     - 2.30
     - 0.107
     - 97.3
   * - the same with a load of 3 fF
     -
     - 0.701
     -
     - 1.68
     - 0.94
     -
   * - mirror, coupling × 2, stage 1 × 2, load 8 fF
     -
     - 0.617
     - 0.620
     - 2.29
     - 0.282
     - 138.2
   * - mirror, coupling × 3, stage 1 × 2, load 8 fF
     -
     - 0.608
     - 0.608
     - 2.17
     - 0.117
     - 138.1
   * - the same with a load of 10 fF
     -
     - 0.602
     - 0.593
     - 1.97
     - 0.328
     - 138.2
   * - mirror 1.7 µm × 4 / 12 µm, coupling × 3, stage 1 × 2, load 8 fF
     -
     - 0.625
     - 0.631
     - 2.17
     - 0.110
     - 138.2
   * - coupling × 3, stage 1 × 2, load 8 fF (the design)
     -
     - 0.646
     - 0.656
     - 2.18
     - 0.118
     - 138.2

A larger C_S lowers the kT/C terms but lowers α as well, and every detector term is referred through 1/α, so it made the figure worse. A load on stage 1 narrows its noise band but slows its recovery from the lift, and at ss and −40 °C it broke the INL with the plates 42 mV below VCM and the margin with them 42 mV above; doubling stage 1 bought back that speed at twice its current. The coupling capacitor holds the auto-zero's noise and works without a cost on the rows. None of the three levers of the plan (the load, the mirror's g_m/I_D, C_S with I_D) reaches 0.6 mV at the hot corners alone or together within the current and wake-up budgets, so the row stays open with 0.671 mV at ss_hot.

Review of the sizing step
-------------------------

Writing the signal path's sizing equations (``tisko size``, ``doc/sizing.rst``) and running the interface ends together turned up the following. The figures are from ``signoff run signoff/vtc.toml`` on the commit that carries this section, from ``tisko compare`` after it, and from ``signoff sim signoff/vtc_crossings.toml ramp --schematic`` at the four crossings with the plates at VCM − 42, 0 and + 42 mV and 1.0 and 1.25 pF (``studies/crossings.txt``).

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Ideal plate capacitors. The benches' top plates were ideal capacitors, so a cap corner moved C_S but not C_D, and the crossings judged a CDAC that does not follow the process.
     - medium
     - Each plate is a kit cap_mim_m3_1 sized for ``cdac_pf`` at the nominal cap corner (side √(500·cdac_pf) − 0.15 µm), in all five benches.
     - every bench run of sign-off and of the crossings
   * - Margin at the high cap crossing. With the plates 42 mV above VCM at ss, −40 °C and the high cap corner, the later edge came 0.68 ns (1.0 pF) and 0.59 ns (1.25 pF) before START fell, against our 2 ns rule. No lift serves both ends, because the N ramp at the low cap crossing with the plates 42 mV below VCM already had only about 1.4 ns (INL 0.39 LSB at 1.25 pF).
     - high
     - START lasts 14 ns and RST 27.5 ns (was 12 ns and 29.5 ns). The time gain at tt and 27 °C and at ss and −40 °C moved by less than 0.2 % with the shorter RST, so the auto-zero settles in it. The sized lift is then the least that gives the N ramp 1.45 ns there, with a detector delay of 3.8 ns taken from the crossing run.
     - the project rows ``*_cm_high_cdac_max`` and ``*_cm_low_cdac_max`` (15 corners) and the crossing runs
   * - A lift search that started high. The first version of the lift equation stepped C_LS up from its starting value and stopped at once, so it wrote 17.6 fF where 16.2 fF met the recovery target. That record read 1.97 ns and 1.88 ns of margin at the high cap crossing, and up to 0.710 mV of noise at ff and 125 °C.
     - medium
     - The search starts from the lift that only covers the residue's common mode, and the detector delay of the input was raised from 3.0 ns to the 3.8 ns that the crossing run showed. The record now holds 16.25 fF. The least crossing margin is 2.23 ns and the largest crossing INL 0.307 LSB.
     - ``tests/test_sizing.py`` (infeasible inputs) and the crossing runs (``studies/crossings.txt``)
   * - Supply current predicted high at ff and −40 °C. The stage-current model of ``tisko size`` (each stage at its threshold while auto-zeroed, stage 1 pushed by the lift and stage 2 off for the rest, and the gates' switched charge) reads 82.8 µA against 74.0 µA, a ratio of 1.12, past the 10 % of the comparison. The other corners read 1.01 to 1.09.
     - medium
     - Mended in the next step (Review of the detector and bias equations).
     - ``tisko compare`` and ``tests/test_compare.py``
   * - Time gain predicted low. The prediction reads 3 % to 7 % under the ramp bench at every corner (0.93 at the cold corners), so the least measured gain is 36.9 ps/mV against the 35.5 ps/mV target.
     - low
     - None. The margin to the 30 ps/mV row is on the safe side; the detector equations of the next step are expected to account for the rest of C_S.
     - ``tisko compare``
   * - Noise of the sized design. The sized record (I_D 7.8 µA, ten NMOS fingers in the sampling switch, C_LS 16.25 fF, START 14 ns) reads at most 0.663 mV at ss and 125 °C and 0.584 mV at the room and cold corners.
     - high
     - None in this step. The row stays open with the figure in ``signoff/pending``.
     - ``signoff run signoff/vtc.toml`` (tnoise at 15 corners), pending vtc:spec:noise*

The earlier findings are now covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Finding
     - Covered by
   * - Ordinary operation 2, enable switch kicks S and NB
     - ``tisko compare``: the predicted time gain α·C_S/I_D (mirror current from the tables with the steered drain) against the ramp bench at 15 corners within 10 %, ratios 0.93 to 0.97
   * - Budgets 1, level shift, time gain and ramp together
     - the T_N and T_P equations of ``tisko size``, which stop with the binding row when the ramp cannot end the margin before START falls (``tests/cases/sizing_gain_past_start.toml``)
   * - Revised plan 1, N node too close to VCM at ss and −40 °C
     - the lift sized for a 1.45 ns N ramp at the low cap crossing, the rows ``*_cm_low`` and ``*_cm_low_cdac_max`` at 15 corners and the crossing runs
   * - Revised plan 2, sampling switch settling and injection
     - the settling equation of ``tisko size`` at ss and −40 °C with the plates 42 mV above VCM at 1.25 pF (10.6 % of α unsettled against 12 %), and the time gain in ``tisko compare``; the injection step is not predicted (V_PED predicted 36.2 mV against 33.9 mV measured)
   * - Second review 1, common mode of the top plates
     - the rows at VCM ± 42 mV, alone and with 1.25 pF, at 15 corners
   * - Second review 2, CDAC capacitance above 1.0 pF
     - the rows at 1.25 pF, alone and with either common mode, and the crossing runs with MIM plates

Review of the detector and bias equations
-----------------------------------------

Writing the detector and bias equations, moving the offset and noise predictions into ``tisko size`` and holding all four predicted figures against sign-off turned up the following. The figures are from ``signoff run signoff/vtc.toml`` on the commit that carries this section (8 cores), from ``tisko compare`` after it, from ``studies/detector_shifted.py``, from the 100 samples of seeds 101 to 200 in ``studies/offset_seeds.toml`` and from the crossing run in ``studies/crossings.txt``.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Threshold at VCM against stage 1's gain. A stage 1 whose threshold sits at VCM at tt and 27 °C needs about three times the PMOS-to-NMOS ratio of the record, which takes its gain from 19.6 to 14 and its noise term at the crossing up by about 18 %, on a row that is already missed.
     - medium
     - Stage 1 takes the widest PMOS that keeps a gain of 19.5, and its threshold (0.82 V at tt and 27 °C) is as near VCM as that allows. Stage 2's noise is referred through stage 1's gain, so stage 2 sits at the least NMOS width with its threshold at VCM (0.900 V at tt, gain 16). Both trip points are printed at the 15 corners.
     - ``tests/test_detector.py`` (both thresholds against an ngspice operating point at tt_room and ss_cold) and ``doc/sizing.rst``
   * - Stage 1's current against the offset study. The offset share alone (30 ps of stage 1 delay mismatch, no load on Y1) asks for 10.3 µA at tt and 27 °C, close to the study's 10 µA. The noise share puts 8.86 fF on Y1, and at 10 µA that load slows stage 1 at ss and −40 °C past the timing budget.
     - low
     - Stage 1's current is the least that keeps its delay at ss and −40 °C within 1.5 ns with the load on Y1, 21.6 µA. The 10.3 µA of the offset share is printed beside it.
     - ``tisko size`` and the margin and INL rows at 15 corners and at the crossings
   * - A delay model that cannot see the reset residue. At ss and −40 °C S is still about 10 mV below VCM when RST ends, which adds about 0.55 ns to every edge. The stage model reads stage 1 31 % short there (``doc/stage_delays.rst``).
     - medium
     - The P ramp's margin check keeps the 3.8 ns detector delay that the crossing run measured. The model's delays are printed at the 15 corners and used for the stage currents and the offset terms, where both sides carry the same residue.
     - the crossing runs (least margin 2.19 ns against our 2 ns rule)
   * - The shift runs understate the PMOS. A ``delvto`` shift moves the kit's pfet_01v8 current by only 0.75 to 0.87 of g_m·ΔV_T, against 0.98 for the nfet, so a model that shifts the gate drive read the detector groups 1.37 to 1.62 times the shifted runs.
     - medium
     - The stage model scales each shift by the efficacy measured by ngspice operating points of each device over V_DS (``tisko/sizing/delvto.py``), not by a fit to the VTC runs. The detector stages now read 1.06 times their shifted runs (0.629 mV against 0.594 mV). Stage 2 alone is still high (1.34 in the helper comparison on the earlier record), which is not explained.
     - ``tisko compare`` (detector share against 16 shift runs in CI), ``tests/test_sizing.py`` with ``tests/fixtures/detector_shifted.toml`` and ``tests/faults/detector_offset_halved.patch``
   * - Stage-current model high at the fast cold corners. The model that held stage 1 pushed by the lift for the whole time outside RST read the supply current 11 % high at ff and −40 °C.
     - medium
     - Stage 1 is pushed only until its crossing. After it, S keeps falling until START ends and stage 1 draws only what its NMOS still passes with Y1 at VDD, and each stage sits at its threshold through SAMPLE as well as RST. The prediction is within 3 % at every corner, so the listed miss is gone.
     - ``tisko compare`` (supply current within 10 % at 15 corners)
   * - Sizing time. ``tisko size`` took 9 minutes (one process, on a busy 8-core machine) with the stage model inside the iteration, because every V_SB off the table grid fits a new spline.
     - low
     - Look-ups are cached by bias, and the detector sizes are frozen after the fourth pass, when they only chatter by a grid step.
     - the CI time of ``.ci/run``
   * - Crossing INL. With stage 2 at its threshold and released before SAMPLE, the INL at ss, −40 °C, the low cap corner and the plates 42 mV below VCM at 1.25 pF rose from 0.307 LSB to 0.410 LSB.
     - medium
     - None in this step. It is under the 0.5 LSB row, and the case stays in the crossing runs.
     - ``studies/crossings.txt``
   * - Drained NB against the wake-up budget. The bias equation gives a drained NB 143 ns to 148 ns to 1.3 % of I_D at the hot corners, against the 150 ns budget, and ngspice gave 149.4 ns at ss and 125 °C. Wiring on NB after layout adds to C_NB.
     - high
     - None in this step; it is the first input of the power-down step.
     - ``tests/test_bias.py`` (tt against ``studies/nb_settling.txt``), ``doc/sizing.rst`` (per corner), pending unbuilt:pd:wakeup
   * - Noise of the fully sized design. The hot corners read 0.623 mV to 0.658 mV (ff_hot) against 0.6 mV, and the room and cold corners at most 0.583 mV.
     - high
     - None in this step. The earlier release of stage 2 took about 0.02 mV off (``studies/zero_release.txt``).
     - ``signoff run signoff/vtc.toml`` (tnoise at 15 corners), pending vtc:spec:noise*

The earlier findings are now covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Finding
     - Covered by
   * - Ordinary operation 3, NB settling at the offset size
     - the bias equations of ``tisko size`` (``tisko/sizing/bias.py``): C_NB, τ, the small-signal settling from a 10 % error and the settling of a drained NB at the 15 corners (``doc/sizing.rst``), held against an ngspice step and release of vtc_source at tt and 27 °C within 1.3 % (``studies/nb_settling.txt``, ``tests/test_bias.py``); the wake bench in pending unbuilt:pd:wakeup
   * - Limits 2, the NB remedies do not shorten settling
     - the same bias equations, which take the settling as C_NB/(g_m + g_ds) of M_B with the outputs' lag and a drained NB as the charge integral over the tables' C_gg with IBIAS less M_B's current; the wake bench in pending unbuilt:pd:wakeup
   * - Budgets 2, mirror offset against NB wake-up
     - the mirror's offset share in ``tisko size`` (0.560 mV against 0.7 mV) and NB's settling at the same size (small-signal at most 43.5 ns, drained at most 148 ns at the 15 corners), both printed in ``doc/sizing.rst``
   * - Budgets 3, low-skew inverter too large and slow
     - the detector equations: the offset share alone asks 10.3 µA of stage 1, and the stage model gives the σ of the two sides' delay difference (``tisko compare`` holds the detector share against its shift runs); the offset row over 40 samples
   * - Revised plan 4, detector current against the current budget
     - the same detector equations and the supply current predicted within 3 % at the 15 corners (``tisko compare``), most 137.6 µA at ff and 125 °C against 150 µA
   * - Third revision 5, factor of the offset comparison
     - ``tisko compare``: the predicted σ against the 40 fixed seeds and against seeds 101 to 200 (``studies/offset_seeds.toml``, tied to the record by its sha256), each within a factor of 1.5, and the mean within 1 mV at 1.0 pF and 1.25 pF

Review of the CI repair
-----------------------

A clean clone of aefa983 took 3685 s in ``.ci/run`` on 2 cores, past the 60-minute limit before any extraction. Cutting it back, moving the 15-corner tables into a characterisation run and tidying the sizing package turned up the following. The figures are from ``studies/step_study.py`` and ``studies/step_by_temperature.py``, from ``make characterise`` at dfd4198 (6 cores), from ``signoff run signoff/vtc.toml`` and ``tisko compare`` at 7b6a280 (6 cores), and from ``.ci/run`` on a clean clone with an empty HOME on 2 cores (``taskset -c 0,1``), as each row says.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - CI time. The noise row at 15 corners was about half of sign-off's 2449 s, ``tisko size`` took 219 s and pytest 374 s on 2 cores, all inside a run that was already past 60 minutes.
     - high
     - The locked limits run the noise row in CI at tt and 27 °C and at the five hot corners. ``tisko size`` caches its solves and look-ups, integrates stage 1 alone in the delay search and measures the delvto efficacies of four search levels in one ngspice run (about 45 s on 2 cores, the same record). pytest shares one ngspice run between the tests of a kind (129 s in the clean clone). The ramp and mc benches step faster, at 30 ps at −40 °C and 40 ps otherwise (below).
     - ``.ci/run`` on a clean clone of 08c1257 with an empty HOME on 2 cores, alone on the machine: green in 1961 s (tables and environment 192 s, ``tisko size`` 45 s, pytest 128 s, sign-off's spec 1270 s and faults 216 s, ``tisko compare`` 105 s), against 3685 s at aefa983; at 88cada3, before the 30 ps step at −40 °C and beside a characterisation run, 2276 s
   * - Characterisation. With the noise row cut to six corners in CI, nothing would have run the other nine, and ``tisko compare`` would have stopped on the missing corners.
     - high
     - ``signoff/vtc_characterisation.toml`` includes the locked 15-corner limits and the one copy of the cells, benches and own rows (``signoff/vtc_benches.toml``), which the CI and crossing configurations include too. ``make characterise`` runs it and ``tisko compare`` on its figures. ``tisko compare`` takes the noise row's corners from the locked limits of the run (``--limits``). The characterisation at dfd4198 read the noise at the 15 corners exactly as at aefa983 (0.500 to 0.658 mV).
     - ``make characterise`` (pending rows vtc_characterisation:spec:*), ``tests/test_compare.py`` (corners from the limits file, a corner missing or off the row, a garbled or missing limits file)
   * - Time step. Neither 50 ps nor 40 ps with trtol=1 kept every time gain within 0.2 % of 20 ps. 50 ps missed at tt_cold (0.258 %) and twice at ss_cold with the plates 42 mV below VCM (0.222 % and 0.238 %), 40 ps once at ss_cold with the plates 42 mV below VCM and 1.25 pF (0.226 %). The plan's table had 50 ps within 0.10 % from three corners.
     - medium
     - The control block reads the circuit's temperature and picks the step, both with trtol=1. At 27 and 125 °C it takes 40 ps, which agreed within 0.113 %, 7.8 ps of margin and 0.017 LSB of INL over 60 runs (50 ps agreed too, but within 0.03 % and 0.5 ps of two tolerances). At −40 °C a further run of the 30 cold points at 30 ps agreed within 0.179 %, 9.4 ps and 0.019 LSB, and it is taken for the time it saves on the costliest runs. Together this costs 0.66 of the 20 ps ramp time. The mc bench runs at tt and 27 °C, where its offsets moved by less than 0.05 mV.
     - ``studies/step_study.txt``, ``studies/step_by_temperature.txt`` (with one run of the committed deck on each side of the split giving the study's figures), ``tests/test_steps.py``; the mc figures of the characterisation run equal the study's at 40 ps (mean 0.155 mV, σ 1.233 mV); the crossings run again at dfd4198 (``studies/crossings.txt``)
   * - Detector sizes that never settle. The passes of ``tisko size`` do not alternate between two grid points as assumed. Passes 3 to 7 form a five-pass cycle of stage 1's NMOS width (2.175 to 2.19 µm), because the stage 1 current search starts from the previous pass and resolves only about 1.2 %, about five grid steps of width.
     - low
     - The passes run until the drawn sizes repeat those of an earlier pass. Of a cycle, the pass with the widest stage 1 is kept, then the larger sizes part by part, and it must hold its sizes once the later steps run again. No repeat within 12 passes stops the sizing with the parts that still move. This keeps the committed record. A search over the width grid itself would settle without the rule, and is left for the noise search, which changes the record anyway.
     - ``tests/test_sizing.py`` (a repeat, a two-point alternation in both orders, the five-pass cycle, a repeat on the last pass, no repeat, a kept pass that moves again)
   * - Import circle and three mirror solves. ``tisko/sizing/offset.py`` and ``stages.py`` imported each other, and the mirror's operating point was solved in three places that could drift apart. The offset and noise predictions took the reference current where the mirror's own output current was meant.
     - low
     - The operating point lives in ``tisko/sizing/operating.py`` and the nominal and shifted runs in ``tisko/sizing/runs.py``. The predictions now take the mirror's output current (7.805 µA at tt and 27 °C), which moved the discharge share from 0.6131 to 0.6129 mV and the noise by at most 0.0001 mV.
     - ``tests/test_imports.py`` (every module of the package, with circles written in the test that must be found)
   * - Placeholder injection step. The ramp equations carried V_inj = 1 pV in place of the sampling switch's injection step.
     - low
     - V_inj is gone, and the P ramp takes V_PED at the residue as a named input, from its equation while sizing and from the measured run once it exists. The P ramp at the slow crossing reads 11.652 ns in place of 11.75 ns (margin 2.348 ns). The step takes 1.29 mV off the lift at tt and 27 °C, printed in ``doc/sizing.rst``. Modelling it would grow C_LS and change the record, so it is left for the noise search.
     - ``doc/sizing.rst``, held equal to the one written from the built record by ``tests/test_sizing_document.py``

Review of the CDAC and comparator equations
-------------------------------------------

Writing the sizing equations of the CDAC unit and the StrongARM comparator, with a netlist and benches for each, turned up the following. The figures are from ``tisko size`` and ``tisko compare-blocks`` on the commit that carries this section (``doc/sizing.rst`` holds the predictions), and from one-off runs of the bench decks that are named as such and not kept as scripts.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Top-plate sampling switch. A transmission gate that tracks to 10 bits in 8 ns at ss and −40 °C over 0.5 V to 1.3 V came out at 86 NMOS and 71 PMOS fingers of 5/0.15 µm, because neither device conducts well near 1.0 V there. Its 331 fF put C_top at 1222.5 fF, the references had to span 1.18 V, and at tt its charge pulled the top plates from 0.900 V to 0.606 V as it opened, far outside the VTC's ±42 mV window.
     - high
     - A bootstrapped NMOS (2/0.15 µm) on a 20.7 fF MIM boost capacitor with ten helper devices of 0.42/0.15 µm. The gate pull-down has a cascode held at VDD in sample. C_top is now 1124.8 fF, the span 0.861 V and the injection step −1.57 mV at VCM.
     - ``tisko compare-blocks``: tracking error 0.351 mV predicted against 0.402 mV at ss and −40 °C, injection −1.569 mV against −1.604 mV at tt (``tests/test_cdac.py`` for the limits)
   * - Device ratings at the sampling edges. A one-off study of the bootstrapped switch at six corners with the inputs at 0.5 V and 1.3 V found both steady phases within 1.8 V, but short peaks at the SAMPLE edges: M_S |V_GD| 1.99 V while the top plate still holds the previous sample, the gate cascode 2.13 V at fs and −40 °C, the boost capacitor's PMOS pair 2.07 V at turn-off, and 1.80 V to 1.95 V on six other helpers.
     - medium
     - None in this step. The peaks come from the order of the edges inside the switch, which the block's drivers set in the next release, and widening two helpers only moved the peak.
     - pending unbuilt:cdac:block
   * - DNL at the MSB transition. The first form, with 0.8 V and C_top, holds only with references that are not widened. With the span that absorbs the top plate's attenuation C_top cancels, and the first form understated σ by C_array/C_top.
     - medium
     - σ_DNL is taken with the widened span (``doc/sizing.rst``). The unit is now set by the aim at the middle of the interface range, 1.87 µm a side, where 3σ is 0.445 LSB against 0.5.
     - ``tisko compare-blocks``: σ 0.148 LSB predicted against 0.138 LSB over 40 samples (3σ 0.413 LSB)
   * - Sampled noise. ``.noise`` of the top plate while it tracks reads 134.9 µV at tt and 125 °C against kT/C_top of 69.9 µV, because the bottom plates move with their own switches' noise and carry the top plate with them. That voltage is not what is held.
     - medium
     - The bench also takes ``.noise`` of the charge that the top plate holds as SAMPLE falls, in volts over C_top, and that is compared with kT/C_top. The tracking voltage is compared with the equipartition figure of the tracking network (143.6 µV). The held figure reads 7 % under kT/C_top, and it does not grow with the band up to 10 THz.
     - ``tisko compare-blocks`` (69.9 µV against 65.0 µV, and 143.6 µV against 134.9 µV, each within 10 %)
   * - DNL bench size. A transient of 40 pairs of arrays took 12 minutes, and 40 pairs under ``tt_mm`` ran out of memory (about 350 MB a pair).
     - low
     - The bench takes the AC response of the held array at the code 1000000 with the references driven, which gives the same step because the kit's MIM is linear, with 8 pairs a run over seeds 1 to 5 and one run under tt. Under ``tt_mm`` every MIM instance draws its own mismatch (a 120-unit one-off deck gave a spread 1.05 times sw_mm_cmim/√area).
     - ``benches/cdac/dnl.sp``, ``tests/test_cdac.py`` (a nominal run whose pairs differ fails)
   * - Settling of the largest step. The model read 0.104 mV against 0.159 mV at ss and −40 °C, past the factor of 1.5, because C_1's VCM gate kicks its bottom plate by about −95 mV as it opens, 0.1 ns before the reference switch closes.
     - medium
     - The model puts the opening gate's overlap and channel charge on the floating plate, lets the array run for the 0.1 ns gap, then adds the reference switch's own edge charge, on both sides with their signs. It now reads 0.138 mV. The remaining 13 % comes from the tail of C_2 to C_7 settling back through their VCM gates, which the model takes about 4 % faster.
     - ``tisko compare-blocks`` (0.138 mV against 0.159 mV, a budget of 2.75 mV); ``tests/test_cdac.py`` (the edge charge by hand)
   * - Bottom-plate VCM switches. A transmission gate to VCM barely conducts at ss and −40 °C (a 5 µm NMOS finger measured 6.07 kΩ, the PMOS half about 1 MΩ), so C_1's VCM gate is 10 + 10 fingers of 5 µm.
     - low
     - None in this step. A gate driven to VCM + VDD would make the same finger 39 times stronger, and splitting each capacitor into halves held on VREFP and VREFN removes the VCM switches. The choice comes with the block's drivers.
     - pending unbuilt:cdac:block
   * - Decision time by corner. The comparator is sized at ss and −40 °C, as the budget states, but ss and 125 °C decides later (1.611 ns against 1.504 ns). An earlier size in this step met the rule at ss and −40 °C and took 2.035 ns at ss and 125 °C.
     - medium
     - The sizing keeps the predicted decision at ss and −40 °C under 2 ns / 1.25, and ``tisko compare-blocks`` holds the bench's decision at every one of the 15 corners to 2 ns, both signs.
     - ``tisko compare-blocks`` (slowest 1.611 ns, ss_hot), ``tests/test_comparator.py`` (the slowest corner found in either order)
   * - Offset bench. A slow ramp fine enough for the offset needs about 600 decisions a sample. The bench runs a 9-step successive approximation from ±8 mV and a 9-decision ramp in 25 µV steps, reading the inputs back from the waveform. The search's steps come out about 5 % larger than set (8.40 mV for 8 mV), which is not explained; the reader uses the inputs as applied, so the offsets do not depend on it.
     - low
     - Kept, with a sample that never turns, more than three sign changes or an undecided decision failing.
     - ``tests/test_comparator.py`` (a known offset of either sign found, a sample that never flips and a garbled output failing)
   * - Offset tail. One of the 40 samples reads +8.59 mV against σ 2.27 mV, about 3.9σ, with clean decisions. It is inside the 9 mV of |mean| + 3σ, and 100 samples of seeds 3 to 7 (a one-off run) gave σ 2.191 mV, equal to the prediction.
     - low
     - None. The latch's PMOS pair is 0.42/0.15 µm, where the kit's mismatch is largest, and its share is referred through a gain of 16.
     - ``tisko compare-blocks`` (σ 2.269 mV against 2.191 mV predicted, mean +0.651 mV against 1.5 mV)
   * - Energy per decision. The model reads 187.0 fJ against 217.8 fJ at tt and 27 °C, because short-circuit currents are left out.
     - low
     - None; within the factor of 1.5.
     - ``tisko compare-blocks``
   * - CI time. Both blocks add their sizing to ``tisko size``, their tests to pytest and ``tisko compare-blocks`` to ``make test``.
     - low
     - The comparator's search (about 45 s cold on one core) runs after the VTC's sizing, so that an input that the VTC cannot meet stops first. The blocks' benches run 2 at a time.
     - ``.ci/run`` on a clean clone of e496e43 with an empty HOME on 2 cores: green in 2514 s, of which ``tisko size`` 108 s (44 s of it the comparator, 10 s the CDAC), pytest 202 s (778 tests), ``tisko compare-blocks`` 113 s; sign-off's spec took 1513 s against 1260 s at 1a7e5ad with the same benches

The earlier findings are now covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Finding
     - Covered by
   * - Third revision 4, the decision window outside the comparator's budget
     - the ``[comparator.budget]`` split of the specification input (1.5 mV of mean, 7.5 mV of 3σ, 2.75 mV of settling, 1 mV of window), which ``tisko size`` refuses past 12.75 mV naming its keys (``tests/test_comparator.py``); the decision time for 1 mV at the 15 corners, at most 2 ns (``tisko compare-blocks``); the CDAC's settling of the largest step against its 2.75 mV share
   * - Third revision, the CDAC interface range stated at the nominal cap corner
     - the CDAC's unit is sized with the kit's MIM density at the nominal cap corner and C_top held inside 1.0 pF to 1.25 pF there (``tisko size`` stops with ``cdac_pf`` named otherwise, ``tests/test_cdac.py``), and the capacitance bench runs at tt, whose cap corner is nominal (1124.8 fF predicted against 1126.1 fF)
   * - Second review of the plan 2, no upper bound on the CDAC's capacitance
     - the same interface range, both bounds held by the CDAC's sizing

Review of the offset at the corners
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Offset at ss and −40 °C: 3σ 17 mV, from S short of VCM after RST and stage 1's delay mismatch.
     - high
     - Reset gate and stage 1 sized for their offset shares; time gain 60 ps/mV.
     - row offset_ss_cold in CI; offset_corners in ``make characterise``
   * - CI time. With 36 + 36 reset fingers of 1 µm a side the whole VTC had 288 instances, a ramp run took 44 s against 26 s at 4 µm, and a clean clone of a01420f was still in sign-off's spec after an hour.
     - high
     - Reset fingers of 4 µm (140 instances) and the plan's first two CI cuts: the interface-end ramp conditions at the five corners where they bind, the offset at 1.25 pF in the characterisation.
     - ``.ci/run`` on a clean clone of 55cee9e with an empty HOME on 2 cores (``taskset -c 0,1``): green in 2678 s, of which pytest 239 s (818 passed, 6 listed misses), sign-off OPEN with every failure pending and its four faults caught (301 s), then ``tisko compare`` and ``tisko compare-blocks`` passed; ``tests/test_configs.py``
   * - Time-gain prediction. ``tisko size`` read 62.25 ps/mV at tt and 27 °C against 69.45 ps/mV on the ramp bench (0.896), because its node left out the sampling switch's dummies, which are on from the fall of SAMPLE, and stage 1's C_gb.
     - medium
     - The node counts the dummies' channel and both junctions, and stage 1's input is C_gg plus C_gd times its gain. The record was sized again (C_S 224.1 fF), its passes starting from 8 reset fingers, since from 32 the first pass's larger node put the mirror 0.002 mV over its offset share and stopped the sizing. ``tisko compare`` on ``signoff run signoff/vtc.toml`` of that record reads 0.921 (tt_room) to 0.961. Of the rest, ``studies/node_capacitance.txt`` puts 21 fF in stage 1, whose 7.855 µm PMOS finger lies in a model bin above the tables' widest finger (gain 35 against 50 in ngspice), and 7 fF in the steered source; neither is modelled yet.
     - ``tisko compare`` in ``make test``; ``tests/test_sizing.py`` holds the prediction within 10 % of the fixture at the 15 corners
   * - Offset with vtc_cap and vtc_source extracted, the rest on its schematic, at tt and 27 °C: mean ± 3σ −0.92 to 6.10 mV against the record's V_PED once C_S fell to 224.1 fF (−0.83 to 5.84 mV at 242.4 fF); ss and −40 °C −1.42 to 9.25 mV.
     - medium
     - None yet. The drawn wiring adds 2.5 mV of pedestal that V_PED, measured on the schematic, does not hold, and σ rises from 1.04 to 1.17 mV. The whole VTC is not laid out, so no row is judged after extraction.
     - ``studies/offset_extracted.txt``; pending rows ``vtc:spec:offset`` and ``vtc:spec:offset_ss_cold``
   * - Noise margin. Each figure was seed 1, and seeds 2 to 6 read up to 0.660 mV at the hot corners.
     - medium
     - The documents give the hot corners at the row, not inside it.
     - ``doc/noise.rst`` (Mending); pending ``vtc:spec:noise*``
