Detector and output-gate delays
===============================

``tisko/sizing/stages.py`` integrates the output node of each detector stage and of the output gates on the device tables, so that the delays and their mismatch come from the large-signal waveform and not from a small-signal exponent. It is meant to replace the integrating-stage model of ``doc/offset_prediction.rst`` for the contributors detector_first, detector_second and output_gates. It runs at any of the 15 corners in about 1.3 s per corner, once that process's tables are loaded and the delvto efficacy of that corner is measured (one ngspice run of about 5 s, kept for the session).

Model
-----

Every node is one equation,

   C_L·dY/dt = I_p(V_DD − X, V_DD − Y) − I_n(X, Y)

with X the node's input and the currents taken from the tables at V_SB = 0 (magnitudes for the pfet). The nodes are integrated in order, because none of them loads the one before it beyond a fixed capacitance:

.. list-table::
   :header-rows: 1

   * - Node
     - Input
     - Load
   * - Y1
     - X1 = V_M1 + (CC1·(S − VCM) + C_gd1·(Y1 − V_M1)) / (CC1 + C_X1)
     - C_dd of MI1N and MI1P, CL1, the open MZ1, CC2 in series with X2
   * - Y2
     - X2 = V_M2 + (CC2·(Y1 − V_M1) + C_gd2·(Y2 − V_M2)) / (CC2 + C_X2)
     - C_dd of MI2N and MI2P, the open MZ2, the NOR's inputs
   * - NOR middle node and G
     - Y2 on NONB and NOPB, STEER_B low on NONA and NOPA
     - C_dd of the NOR devices, the first driver's input
   * - G_B and OUT
     - G, then G_B
     - C_dd of the drivers, the second driver's input, 10 fF on OUT (the mc bench's TDC load)

V_M1 and V_M2 are the self-biased levels of the two auto-zeroed inverters, solved again for every mismatch case, so a stage takes up its own threshold error. S sits at VCM until the lift, 2 ns before START, steps it to VCM + V_LS (plus V_PED,node on the P side). After START it falls at s = I_D/C_S. Stage 1 therefore starts the ramp with Y1 pushed low and rising slowly, which is what makes part of its delay go as 1/I. Stage 2 starts with Y2 at VDD and the gates with G low, as STEER_B left them.

Capacitances come from ``Devices.figures()`` at the middle of each node's swing. The tables share both diffusion columns of a finger, while a single-finger plain row has ends twice as large, so C_dd gets the table's junction (C_dd less C_gd with the gate off) once more, scaled by the drawn drain area. The Miller share of each logic input is counted twice. A part whose L lies between table lengths takes its current interpolated in 1/L, because second_p (0.17 µm) is noticeably weaker than the 0.15 µm row. The NOPB body effect is left out.

The integration is a linearly implicit Euler step (5 ps for the stages, 10 ps until 1.5 ns before the first crossing of S, 2 ps for the gates), with the currents resampled on a 5 mV grid. All mismatch cases run together as one array: the nominal case and every device at −1σ and +1σ of V_T and of β, on both sides. A V_T shift moves the current by ε·g_m·ΔV_T, with ε the device's delvto efficacy at that step's bias (below). A case whose node never crosses, a ramp that never reaches the zeroed level, or a missing table raises ``PredictionError``.

Delays are taken as ``offset.figures()`` takes them: stage 1 from S through VCM to Y1 through its zeroed level, stage 2 from there to Y2 through VDD/2, the gates from there to OUT through VDD/2. Each device's term is its total delay change per σ, one term per side, and the σ of the two sides' delay difference is their root sum of squares. Divided by the time gain it is the contributor's offset σ.

Threshold shifts
~~~~~~~~~~~~~~~~

The shifted runs move each instance's ``delvto``, and on the kit's pfet_01v8 that moves the drain current by clearly less than g_m·ΔV_T, even though the reported V_T moves by the full shift. At high gate drive both device types move by more than g_m·ΔV_T. We therefore measure the efficacy

   ε = −(I_D(+δ) − I_D(−δ)) / (2δ·g_m)

in ngspice and do not take it from the tables. ``tisko/sizing/delvto.py`` places three copies of one finger at each operating point (as drawn, and with ``delvto`` altered to +5 mV and −5 mV), takes g_m from the unshifted copy's op and the currents as magnitudes. A positive ``delvto`` lowers the pfet's |V_T|, so its sign is turned round, and ε is the change of |I_D| per change of |V_T|. The run reads back the step that ``delvto`` took, and a missing, garbled or non-positive figure raises ``MeasureError``.

Each detector device is measured at its stage's self-biased V_GS and at |V_DS| of 0.1, 0.5, 0.9, 1.3 and 1.7 V. Their gate moves only a few tens of mV before the edge, so ε is interpolated in V_DS only. The output-gate devices swing their whole gate drive, so they are measured on V_GS of 0.6 to 1.8 V in 0.3 V steps as well, and interpolated in both (held at the ends). All parts go into one deck of 120 points, which takes about 5 s and is cached per device, W, L, gate drives, process and temperature. The integration scales each step's V_T term by ε at that step's bias, and so does the bisection for V_M1 and V_M2, where ε is taken at the self-biased V_DS.

.. list-table:: delvto efficacy at tt, 27 °C
   :header-rows: 1

   * - Device (part, W/L in µm)
     - V_GS (V)
     - ε at |V_DS| 0.1 / 0.5 / 0.9 / 1.3 / 1.7 V
   * - MI1N (detector_n, 2.26/0.5)
     - 0.822
     - 0.984 / 0.988 / 0.987 / 0.987 / 0.987
   * - MI1P (detector_p, 1.14/0.15)
     - 0.978
     - 0.814 / 0.835 / 0.806 / 0.778 / 0.750
   * - MI2N (second_n, 0.76/0.5)
     - 0.821
     - 0.980 / 0.984 / 0.983 / 0.983 / 0.983
   * - MI2P (second_p, 0.42/0.17)
     - 0.979
     - 0.833 / 0.867 / 0.857 / 0.849 / 0.840
   * - NONA, NONB (gate_n, 0.42/0.15)
     - 0.9 / 1.8
     - 1.024 / 1.019 / 1.018 / 1.016 / 1.014 and 1.783 / 1.352 / 1.256 / 1.250 / 1.251
   * - NOPA, NOPB (gate_p, 0.84/0.15)
     - 0.9 / 1.8
     - 0.840 / 0.850 / 0.824 / 0.797 / 0.772 and 1.274 / 1.115 / 1.031 / 0.982 / 0.938
   * - IO1N, IO2N (driver_n, 0.84/0.15)
     - 0.9 / 1.8
     - 0.997 / 0.996 / 0.994 / 0.992 / 0.990 and 1.426 / 1.185 / 1.147 / 1.145 / 1.145
   * - IO1P, IO2P (driver_p, 1.68/0.15)
     - 0.9 / 1.8
     - 0.877 / 0.874 / 0.847 / 0.819 / 0.792 and 1.285 / 1.122 / 1.039 / 0.992 / 0.949

Note that the pfet is not monotonic in V_GS. At 1.2 V it drops to 0.72 to 0.79 before it rises above 1 at full drive. ``python -m tisko.sizing.stages`` prints every row.

Use
---

.. code-block:: python

   from tisko.sizing import stages

   found = stages.analyse(design, "ss", -40, slope=19.2, lifts=(98.1, 72.8), gain=38.4)
   found["delays"]          # first_ns, second_ns, gates_ns, mean of both sides
   found["sensitivity"]     # per device: vt_ps_per_mv and beta_ps of each stage
   found["sigma_ps"]        # per contributor and total, V_T and beta
   found["offset_mv"]       # sigma_ps / gain
   found["efficacy"]        # per device, the delvto.Efficacy used

Without slope, lifts and gain, ``analyse()`` takes I_D/C_S, V_DD·C_LS/C_S (and C_PED on the P side) and the time gain from the record's budget. ``held`` (mV) raises the level at which stage 2 is zeroed above V_M1, and ``zeroed`` (mV) is S at the end of RST less VCM. ``efficacy=False`` (``--plain``) shifts the full gate drive and runs no ngspice. ``python -m tisko.sizing.stages --corner ss/-40 --check`` prints the same at a corner and, with ``--check``, runs the mc bench without mismatch there and the shifted groups at tt, 27 °C.

Results
-------

The record's defaults give s = 20.02 mV/ns and swings of 101.1 and 75.1 mV. The nominal runs measured 19.10 to 19.19 mV/ns and 97.4 to 98.9 mV and 72.2 to 73.8 mV.

.. list-table:: Delays, record defaults against the mc bench without mismatch
   :header-rows: 1

   * - Corner
     - t_1 model / ngspice (ns)
     - t_2 model / ngspice (ns)
     - t_3 model / ngspice (ns)
   * - tt, 27 °C
     - 0.795 / 0.850 (−6 %)
     - 0.328 / 0.376 (−13 %)
     - 0.229 / 0.247 (−7 %)
   * - ss, −40 °C
     - 1.435 / 2.070 (−31 %)
     - 0.490 / 0.487 (+1 %)
     - 0.295 / 0.317 (−7 %)
   * - ff, 125 °C
     - 0.535 / 0.572 (−6 %)
     - 0.242 / 0.330 (−27 %)
     - 0.181 / 0.205 (−11 %)

.. list-table:: Offset σ at tt, 27 °C, V_T only, G = 38.46 ps/mV
   :header-rows: 1

   * - Contributor
     - Model with ε (ps / mV)
     - Shifted runs (mV)
     - Model / shifted
     - Plain gate drive / shifted
   * - detector_first
     - 17.9 / 0.465
     - 0.425
     - 1.10
     - 1.62
   * - detector_second
     - 13.8 / 0.360
     - 0.268
     - 1.34
     - 1.52
   * - output_gates
     - 4.72 / 0.123
     - 0.106
     - 1.16
     - 1.37
   * - root sum of squares
     - 23.1 / 0.601
     - 0.513
     - 1.17
     - 1.58

β adds less than 1 % to each σ. The model's σ of the delay difference is 23.2 ps against the budget of 36 ps, and the shifted runs give 19.7 ps. The efficacy takes most of the excess out of stage 1, where the pull-up at Y1 low (|V_DS| near 1.5 V, ε 0.76) no longer outweighs the shift of the stored threshold (|V_DS| near 1 V, ε 0.80) by as much. Stage 2 moves least, because second_p keeps ε near 0.85 over its whole V_DS range.

Where it misses
---------------

**Stage 2 is high on both devices.** With ε in place, detector_second is still 34 % over the shifted runs, and the excess is not the pfet's. Per side and per device (mV per σ, P side then N side), the model gives 0.111 and 0.103 for MI2N and 0.240 and 0.221 for MI2P, where the shifted runs give 0.055 and 0.088 and 0.154 and 0.193. The nfet, whose ε is 0.98, is high by as much as the pfet, and the two sides differ by more in ngspice than in the model. This points at how the model zeroes and drives stage 2 (below) and not at the threshold shift, so we leave ε as measured and do not fit it to these runs.

**S not reset at ss, −40 °C.** After 22.9 ns of RST, S sits 10.5 mV below VCM on both sides, so stage 1 trips that much after S passes VCM (0.55 ns at 19.2 mV/ns). With ``zeroed=-10.5`` and the measured slope the model gives 1.998 ns against 2.070 ns. Both sides carry it, so it adds to every edge and not to the offset.

**Where stage 2 is zeroed.** Y1 is still moving when ZERO2 falls (kicked by the RST edge through MZ1 and pulled by the reset switch's charge on S), so the level that the figures call Y1's zeroed level is 16 mV above V_M1 at tt and 8 mV at ff. At ff MZ2 opens later than ZERO2's crossing of VDD/2, and X2 is 42 mV below V_M2 when Y1 passes that level, so part of Y1's rise is counted in ngspice's t_2. The sum t_1 + t_2 is 14 % short at ff and 8 % at tt, and ``held`` moves only the split.

Runs
----

The delays and the plain gate-drive column were made on branch h3 from commit 5d65767, with that commit's record, at cdac_pf = 1.0 pF, each ngspice run on one thread and at most two at a time (``python -m tisko.sizing.stages --corner tt/27 --corner ss/-40 --corner ff/125 --check --workers 2``, 3 nominal and 48 shifted runs, 8 minutes on a shared machine). The efficacy column was made on the same record with ``python -m tisko.sizing.stages --corner tt/27 --check --workers 2 --gain 38.46`` (1 efficacy deck, 1 nominal and 32 shifted runs, 6.5 minutes), and the shifted runs gave the same σ as before. ``analyse()`` at tt takes 6.6 s on its first call, of which the efficacy deck is about 5 s, and 1.6 s once the efficacy is cached.

``tests/test_stages.py`` holds each step equation against a hand value, the tt delays within 20 % of the nominal run, the efficacy of a detector_n finger within 0.05 of 1 and of a detector_p finger between 0.6 and 0.9 at |V_DS| = 1.5 V (both from one ``measure()`` run), and a missing, garbled or wrongly stepped efficacy output against ``MeasureError``.
