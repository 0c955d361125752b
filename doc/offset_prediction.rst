Offset prediction
=================

The offset of the VTC is the residue at which OUTP and OUTN rise together, less the design pedestal V_PED (33.574 mV, ``[constant] pedestal_residue_mv``). Each mismatch sample's offset is the sum of many small device errors, and each of them moves the edge of one side. ``tisko/sizing/offset.py`` predicts the offset's σ from the design record and the device and mismatch tables at tt, 27 °C and cdac_pf = 1.0 pF. ``tisko size`` takes its inputs (the swings of S, the ramp slope, the time gain and the detector's stage delays) from its own equations and the stage model and writes the result to ``build/size/predicted.toml``. ``python -m tisko.sizing.offset`` takes the same inputs from one nominal run of the mc bench instead. ``tisko compare`` holds the prediction against sign-off's 40 samples and the 100 samples of ``studies/offset_seeds.toml``.

From a device error to offset
-----------------------------

After START, a side's output rises at

   t = Q / I_D + t_d

where Q is the charge on S above the level at which its detector was zeroed, and t_d is the delay of the detector and the output gates. The mc bench fits the time gain G of each sample from its conversions at −20, 0 and +20 mV and reports ΔT(0)/G − V_PED, so:

* an error δV of S at START moves the offset by δV/α, with α = G·s and s = I_D / C_S the ramp slope,
* a delay error δt of one side moves it by δt/G,
* a relative current error δ of one side changes both its ramp time and G. A common error cancels, and a difference gives s̄·(δ_P − δ_N)/α, where s̄ is the mean of the two swings of S at START.

The two sides are independent, so a term taken for one side is multiplied by √2.

Inputs
------

``tisko size`` takes the inputs from its equations at zero residue: the swings V_LS + V_PED,node and V_LS, the slope I_D/C_S, the predicted G, and the stage delays of the stage model. ``tisko.sizing.offset.nominal()`` measures the same figures in one run of the mc bench without mismatch, with S, Y1, Y2 and ZERO2 probed (``python -m tisko.sizing.offset --samples 100 --first-seed 101`` on the committed record):

.. list-table::
   :header-rows: 1

   * - Figure
     - From the equations
     - Nominal run
   * - swing of S above VCM at START, P and N
     - 101.0 mV, 75.1 mV
     - 98.8 mV, 73.8 mV
   * - ramp slope s
     - 20.02 mV/ns
     - 19.10 mV/ns
   * - time gain G
     - 35.92 ps/mV
     - 38.54 ps/mV
   * - stage 1 delay t_1, from S through VCM to Y1 through the level it held when ZERO2 fell
     - 0.824 ns
     - 0.821 ns
   * - stage 2 delay t_2, from there to Y2 through VDD/2
     - 0.289 ns
     - 0.316 ns
   * - output gates t_3, from there to OUT through VDD/2
     - 0.242 ns
     - 0.259 ns

The measured swings are about 2 mV under the equations' because of the sampling switch's injection step, which the equations leave out.

Mismatch comes from ``lookup.mismatch()`` (tt_mm, finger widths of 0.42, 1 and 2 µm at L = 0.15 µm, 1 and 2 µm at L = 0.5 µm, and 2 µm at L = 2 and 8 µm). Its A_VT and A_β are pair coefficients, so a group of fingers of total area WL has σ_VT = A_VT/√(2WL) and σ_β = A_β/√(2WL). The row nearest the part's L and finger width, by ratio, is used, so second_p (0.64 / 0.15 µm) takes the 0.42 / 0.15 µm row and second_n (0.42 / 0.5 µm) the 1 / 0.5 µm row. A part that is not a table width is looked up at the nearest table width and scaled by its width. A MIM capacitor has σ_C = 0.47 %·µm/√((W + 0.15 µm)(L + 0.15 µm)), as the kit draws it.

Contributors
------------

**Discharge source.** One side's four fingers (WL = 64 µm²) have σ_VT = 5.50/√128 = 0.486 mV. The tables give g_m/I_D = 7.32 /V at 7.9 µA, with the drain at the 0.833 V that the steering switch leaves, so one side's current has σ_δ = 0.356 % and

   σ = (s̄ + s·t_1/2)·√2·σ_δ / α

The s·t_1/2 term is there because stage 1 integrates its input ramp. Its delay goes as s^(−1/2), so a side with less current is also late in its first stage.

**Capacitors.** Each C_LS gives V_LS·σ_C/α and C_PED gives V_PED,node·σ_C/α, with V_LS = VDD·C_LS/C_S and V_PED,node = VDD·C_PED/C_S. The mismatch of C_S itself changes only the fitted gain, and its term V_PED·α·σ_C/√2 (an upper bound) is below 0.01 mV.

**Sampling switches.** A threshold error δV_T of a switch changes its channel charge by C_ch·δV_T, with C_ch the rise of C_gs + C_gd from gate off to gate on (tables at |V_GS| = 0.9 V and V_SB = 0.9 V, 10.4 fF for the eight NMOS fingers). We put the whole change on S for each of the four devices (the NMOS, the PMOS and their half-size dummies):

   σ = √2·√(Σ (C_ch·σ_VT)²) / (C_S·α)

**Steering pair.** The drain node DP of each discharge output sits where its conducting switch leaves it. At the trip S is at VCM, so the steered switch has the bias that the dump switch had before START, and a threshold error of either switch moves DP by a = g_m/(g_m + g_ds + g_mb) = 0.48 of it. S pays for the difference of DP's charge, with C_DP = 6.0 fF (the output's C_dd and both switches' C_dd from the tables):

   σ = 2·C_DP·a·σ_VT / (C_S·α)

**Reset switches.** Their injection error, taken whole onto S as for the sampling switch, is overwritten by the charge sharing except for the share 1 − α.

**Auto-zero switches.** A charge error δQ of MZ1 on X1 moves the trip level of S by δQ/CC1. That of MZ2 lands on X2 and is referred to Y1 by CC2 and to S by stage 1's gain, A_1 = (g_mn + g_mp)/(g_dsn + g_dsp) = 21.0. The channel charge is taken from the tables at each stage's own threshold. Note that the PMOS of each auto-zero switch sits at V_SB = 0.98 V, beyond the sweep, and is looked up at 0.9 V.

**Detector stages and output gates.** An auto-zeroed stage takes up its own threshold error, but its edge is made far from the threshold, where the error no longer cancels. ``tisko/sizing/stages.py`` integrates each stage's output and the output gates on the tables with every device shifted by ±1σ of V_T and of β on either side (``doc/stage_delays.rst``). Each shift is scaled by how far a threshold shift of that device really moves its current, which ngspice operating points give per device over V_DS (0.98 for the NMOS, 0.75 to 0.87 for the PMOS). The σ of the two sides' delay difference divided by G is the term of each group.

Results
-------

.. list-table:: tt, 27 °C, cdac_pf = 1.0 pF, inputs from the equations of ``tisko size``
   :header-rows: 1

   * - Contributor
     - σ predicted (mV)
     - Share of the variance
     - σ from one-sigma shifts (mV)
   * - discharge source
     - 0.613
     - 31.7 %
     - not run on this record
   * - C_LS, C_PED and C_S
     - 0.264
     - 5.9 %
     - not run on this record
   * - sampling switches
     - 0.307
     - 7.9 %
     - not run on this record
   * - steering pair
     - 0.448
     - 16.9 %
     - not run on this record
   * - reset switches
     - 0.046
     - 0.2 %
     - not run on this record
   * - auto-zero switches
     - 0.058
     - 0.3 %
     - not run on this record
   * - detector stage 1
     - 0.549
     - 25.4 %
     - 0.520
   * - detector stage 2
     - 0.307
     - 7.9 %
     - 0.287
   * - output gates
     - 0.211
     - 3.8 %
     - not run on this record
   * - root sum of squares
     - 1.089
     -
     -

.. list-table:: mc bench, tt, 27 °C
   :header-rows: 1

   * - Samples
     - Mean (mV)
     - σ (mV)
     - predicted / measured σ
   * - seeds 1 to 40 (sign-off), 1.0 pF
     - 0.155
     - 1.233
     - 0.88
   * - seeds 101 to 200, 1.0 pF
     - −0.141
     - 1.149
     - 0.95
   * - seeds 1 to 40 (sign-off), 1.25 pF
     - −1.852
     - 1.165
     -

The prediction is 12 % under the 40 samples and 5 % under the 100, and a σ from 40 samples spreads by about 11 % (1/√78). ``tisko compare`` fails past a factor of 1.5 either way for each. At 1.25 pF the pedestal at the residue goes as 1/α, so the mean against the record's V_PED is predicted at V_PED·(α(1.0 pF)/α(1.25 pF) − 1) = −1.883 mV, against −1.852 mV measured, and ``tisko compare`` holds both means within 1 mV. The discharge source and detector stage 1 are the largest shares. The steering pair grew from 0.29 mV to 0.45 mV when the mismatch table gained its 1 µm row at L = 0.15 µm, since the kit draws narrow short NMOS devices with far more threshold spread than 1/√(WL) from a 2 µm row.

The detector stages are held against their shift runs in CI: ``tisko compare`` reruns the 16 runs of their 8 device groups and fails past a factor of 1.5 on their root sum of squares (0.629 mV predicted against 0.594 mV). ``tests/faults/detector_offset_halved.patch`` halves both terms in a copy of the package and must fail that comparison.

Note that the kit's nfet_01v8 model raises σ_VT of narrow and short devices well beyond 1/√(WL), so for 0.42 / 0.15 µm it draws about 55 mV where scaling the 2 µm row would give 22 mV. The mismatch table therefore holds the 0.42 µm and 1 µm fingers at L = 0.15 µm, and the terms of the narrow NMOS devices (the steering pair, the auto-zero switches and the output gates) take those rows. Finger widths between the rows (0.84 µm and 1.14 µm take the 1 µm row, 1.68 µm the 2 µm row) are still scaled by 1/√(WL) from the row, which by the kit's own width and area terms leaves their σ_VT between about 9 % low (0.84 µm) and 6 % high (1.14 µm).

Runs
----

Every figure above was made on the committed record of the detector and bias step. Each ngspice run has one thread. The mc figures were made again at 40 ps with trtol=1, the mc bench's step at 27 °C since the CI repair (``signoff run signoff/vtc.toml`` at 7b6a280 and the seeds command below at fe785ac), and moved by at most 0.007 mV against those at 20 ps.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Figures
   * - ``tisko size``
     - one efficacy deck, one nominal run for V_PED
     - predicted σ, contributors and means
   * - ``python -m tisko.sizing.offset --samples 100 --first-seed 101 --seeds-out studies/offset_seeds.toml --workers 6``
     - 1 nominal, seeds 101 to 200
     - the nominal run's inputs, seeds 101 to 200
   * - ``signoff run signoff/vtc.toml``
     - seeds 1 to 40 at 1.0 pF and at 1.25 pF
     - the 40-sample figures
   * - ``.venv/bin/python studies/detector_shifted.py --workers 2``
     - 16 shifted runs (8 groups, −1σ and +1σ)
     - the detector stages' shifted σ (``tests/fixtures/detector_shifted.toml``)

The shift runs of the other contributors were not made on this record. Nothing here was run at another corner or temperature or on an extracted netlist, and the prediction covers none of them. The offset does not include noise.
