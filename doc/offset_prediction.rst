Offset prediction
=================

The offset of the VTC is the residue at which OUTP and OUTN rise together, less the design pedestal V_PED (37.04 mV, ``[constant] pedestal_residue_mv``). Each mismatch sample's offset is the sum of many small device errors, and each of them moves the edge of one side. ``tisko/sizing/offset.py`` predicts the offset's σ by hand from the design record, the device and mismatch tables and one nominal run of the mc bench, at tt, 27 °C and cdac_pf = 1.0 pF. ``tests/test_offset_prediction.py`` holds the prediction against the σ of the mc bench's 40 samples.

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

``tisko.sizing.offset.nominal()`` runs the mc bench without mismatch, with S, the stage outputs Y1 and Y2 and the late auto-zero phase ZERO2 probed, and takes these figures at zero residue:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - swing of S above VCM at START, P and N
     - 102.1 mV, 74.7 mV
   * - ramp slope s, from 1 ns after START to the VCM crossing
     - 19.89 mV/ns
   * - time gain G
     - 36.75 ps/mV
   * - α = G·s and C_S = I_D / s
     - 0.731 and 397 fF
   * - stage 1 delay t_1, from S through VCM to Y1 through the level it held when ZERO2 fell
     - 0.657 ns
   * - stage 2 delay t_2, from there to Y2 through VDD/2
     - 0.399 ns
   * - output gates t_3, from there to OUT through VDD/2
     - 0.242 ns
   * - offset without mismatch
     - 0.0002 mV

The swings are within 3 mV of V_LS = VDD·C_LS/C_S (72.6 mV) and of V_LS plus the pedestal's 27.1 mV, so the sampling switch leaves little net charge on S.

Mismatch comes from ``lookup.mismatch()`` (tt_mm, finger widths of 0.42, 1 and 2 µm at L = 0.15 µm, 1 and 2 µm at L = 0.5 µm, and 2 µm at L = 2 and 8 µm). Its A_VT and A_β are pair coefficients, so a group of fingers of total area WL has σ_VT = A_VT/√(2WL) and σ_β = A_β/√(2WL). The row nearest the part's L and finger width, by ratio, is used, so second_p (0.42 / 0.17 µm) takes the 0.42 / 0.15 µm row and second_n (0.76 / 0.5 µm) the 1 / 0.5 µm row. A part that is not a table width is looked up at the nearest table width and scaled by its width. A MIM capacitor has σ_C = 0.47 %·µm/√((W + 0.15 µm)(L + 0.15 µm)), as the kit draws it.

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

**Detector stages.** An auto-zeroed inverter takes up its own threshold error but not the change of its bias current,

   δI/I = −κ·(δV_Tn + δV_Tp) + (g_mp·δβ_n + g_mn·δβ_p)/(g_mn + g_mp),   κ = g_mn·g_mp / ((g_mn + g_mp)·I)

A stage that integrates its input ramp has a delay that goes as g_m^(−1/2), so δt_k = −(t_k·m_k/2)·δI/I with m = d ln g_m / d ln I_D. The tables put stage 1 at 11.0 µA (κ = 3.42 /V, m = 0.53) and stage 2 at 7.0 µA (κ = 3.73 /V, m = 0.53) at their self-biased points.

**Output gates.** The NOR and the two inverters each take a third of t_3, and a gate's delay moves by (t_3/3)·(g_m/I_D)·δV_T of the device that pulls its output, with g_m/I_D at V_GS = VDD and V_DS = VDD/2 (about 1.2 /V). The NOR's two series PMOS count half each.

Results
-------

.. list-table::
   :header-rows: 1

   * - Contributor
     - σ by hand (mV)
     - Share of the variance
     - σ from one-sigma shifts (mV)
   * - discharge source
     - 0.655
     - 44.3 %
     - 0.656
   * - C_LS, C_PED and C_S
     - 0.254
     - 6.7 %
     - 0.251
   * - sampling switches
     - 0.244
     - 6.2 %
     - 0.271
   * - steering pair
     - 0.289
     - 8.6 %
     - 0.250
   * - reset switches
     - 0.032
     - 0.1 %
     - 0.019
   * - auto-zero switches
     - 0.057
     - 0.3 %
     - 0.041
   * - detector stage 1
     - 0.454
     - 21.3 %
     - 0.688
   * - detector stage 2
     - 0.336
     - 11.7 %
     - 0.232
   * - output gates
     - 0.083
     - 0.7 %
     - 0.120
   * - root sum of squares
     - 0.983
     -
     - 1.083

.. list-table:: mc bench, tt, 27 °C, cdac_pf = 1.0 pF
   :header-rows: 1

   * - Seeds
     - Mean (mV)
     - σ (mV)
     - σ measured / predicted
   * - 1 to 40 (as sign-off draws them)
     - 0.125
     - 0.904
     - 0.92
   * - 1 to 100
     - −0.031
     - 1.020
     - 1.04

The hand prediction of 0.98 mV is within 8 % of the 40 samples and within 4 % of the 100. A σ from 40 samples has a relative spread of about 11 % (1/√78), so the two measured figures agree with each other as well. The discharge source is 44 % of the variance, and the detector's first stage is the next largest share. Its PMOS (0.57 / 0.15 µm, σ_VT = 19 mV) alone gives about 0.45 mV on each side in the shifted runs.

The test passes when the measured σ of seeds 1 to 40 is within a factor of 1.4 of the prediction, either way. A prediction off by a factor of two in either direction cannot pass from any ratio that does. The mean of the same samples must lie within 3σ/√40 of zero (0.43 mV here), which also catches a stale V_PED in the record.

Checks of the hand terms
------------------------

``python -m tisko.sizing.offset --sensitivity`` shifts each device group of each side by −1σ and +1σ in the nominal mc bench (delvto of every finger of the group through ngspice's ``alter``, or the capacitance of a MIM capacitor), reads each change back, and takes half of the offset change as that group's σ. The groups of one contributor add in squares. These runs use the same table σ as the hand terms, so they test the models and not the mismatch data.

* The discharge source and the capacitors agree within 2 %.
* The sampling switches are 10 % low by hand, even with each device's whole channel-charge change put on S. A threshold error of the main NMOS also moves the instant at which it cuts off during the fall of its gate. In a probe of S and the top plate made while this was written (with the record's earlier detector, and not kept), S took up 1.35 times the change of that device's channel charge and the top plate gave up the difference. No split of the channel charge gives that, so this term is an estimate and not a bound.
* The steering pair is 16 % high by hand. The reset and auto-zero terms, with the whole channel change on the node, are upper bounds, and the shifts give 30 % to 45 % less. Both are below 0.1 mV.
* Detector stage 1 is 34 % low by hand. Y1 starts near VSS when S crosses VCM, and the PMOS pulls it up at a current that scales with the bias, so part of the delay goes as 1/I and not as g_m^(−1/2). The shifts give δt_1/t_1 between −0.4·δI/I (PMOS) and −0.6·δI/I (NMOS), where the integrating model gives −0.26·δI/I. This stage carries the largest error of the prediction.
* Detector stage 2 is 45 % high by hand. Its input is Y1's steep edge, so it leaves its small-signal region early and its delay depends less on its bias current.
* The output gates are 30 % low by hand. The NOR sees Y2's slow edge, so its switching threshold counts as much as its drive.

The errors of stage 1 and stage 2 partly cancel in the total, which is 9 % under the shifted runs. The shifted total in turn is 6 % over the 100 samples, about what one-sided nonlinearity and the spread of 100 samples allow.

Note that the kit's nfet_01v8 model raises σ_VT of narrow and short devices well beyond 1/√(WL), so for 0.42 / 0.15 µm it draws about 55 mV where scaling the 2 µm row would give 22 mV. The mismatch table therefore holds the 0.42 µm and 1 µm fingers at L = 0.15 µm, and the terms of the narrow NMOS devices (the steering pair, the auto-zero switches and the output gates) take those rows. Finger widths between the rows (0.84 µm and 1.14 µm take the 1 µm row, 1.68 µm the 2 µm row) are still scaled by 1/√(WL) from the row, which by the kit's own width and area terms leaves their σ_VT between about 9 % low (0.84 µm) and 6 % high (1.14 µm).

Runs
----

Every figure above was made on the working tree based on commit 89fc732, with the detector sizes of the offset study in the record (detector_n 1.13 / 0.5 µm, detector_p 0.57 / 0.15 µm, second_n 0.76 / 0.5 µm, second_p 0.42 / 0.17 µm, ``doc/offset_study.rst``). Each ngspice run has one thread.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Figures
   * - ``python -m tisko.sizing.offset --sensitivity --samples 100 --workers 2``
     - 1 nominal, 112 shifted (56 groups, −1σ and +1σ), seeds 1 to 100
     - inputs, hand and shifted σ, seeds 1 to 100
   * - ``python -m tisko.sizing.offset --samples 40 --workers 2``
     - 1 nominal, seeds 1 to 40
     - seeds 1 to 40
   * - ``pytest tests/test_offset_prediction.py``
     - 1 nominal, seeds 1 to 40
     - the test, about 4 minutes with 2 workers

Nothing here was run at another corner or temperature, at cdac_pf = 1.25 pF (the project's row offset_cdac_max), or on an extracted netlist, and the prediction covers none of them. The offset does not include noise.
