Second review cases
===================

The VTC loads each sampling node S from its CDAC top plate by charge sharing, lifts it by
V_LS = VDD·C_LS/C_S and then discharges it with a steered current until the auto-zeroed detector
fires at VCM. The second review raised three cases in which the benches of the plan (architecture,
Figure definitions) would pass a block that fails in the converter. Each case was run on the
feasibility ramp circuit from the plan's studies (Studies behind the plan, VTC ramp).

Note that these are schematic-level runs of the feasibility circuit with ideal switches, an ideal
bias current and hand-picked sizes. They are not runs of the VTC design, so the figures show trends
and orders of size, not the margins of the block that will be signed off.

Test circuit
------------

The decks in ``studies/`` are copies of the feasibility ramp deck with one or two parameters added.
Its SAMPLE phase lasts 3 ns, and the lift and START rise together at 14 ns. The plan lifts the nodes
2 ns before START instead (architecture, Timing in one 50 ns period), so the common-mode deck can
also delay START by 2 ns. The circuit's outputs fall at the crossing, because of its own inverter
count, so every deck measures falling edges. A missing edge is recorded as such and never ends the
run.

Each MIM capacitor is 2 fF/µm² over (W + 0.15 µm)(L + 0.15 µm). The table gives the capacitance at S
and the resulting lift for the deck's 2 µm level-shift capacitor and for a 2.4 µm one, which brings
the lift to the plan's 70 mV.

==========================================  ========
Quantity                                    Value
==========================================  ========
C_CS (12 × 12 µm)                           295.2 fF
C_LS (2 × 2 µm), also C_PED and its dummy   9.25 fF
C_LS (2.4 × 2.4 µm)                         13.0 fF
MIM capacitance at S, 2 µm C_LS             313.7 fF
C_S from the pedestal measured at tt        331.5 fF
α at C_D = 1.0 pF                           0.751
V_LS, 2 µm C_LS                             50.2 mV
V_LS, 2.4 µm C_LS                           69.8 mV
==========================================  ========

The effective C_S is 18 fF above the MIM sum because of the coupling-capacitor branch and the
devices on S. It was solved from V_PED = VDD·C_PED·(C_D + C_S)/(C_D·C_S) with the measured pedestal
of 66.8 mV. Note that the design review (Review of the revised plan, 1) speaks of 31 mV of lift, but
the deck's own lift is 50 mV, and at +25 mV the N node starts 41 mV above VCM.

Every figure below was made by one command, run from the top of the repository with ``PDK_ROOT``
set::

    PYTHON=.venv/bin/python studies/run_cases.sh

It runs the three decks with one thread each, at most two at a time, and takes about 70 s. The raw
edge times are kept in ``studies/cases_*.txt``, and the printed figures in
``studies/cases_figures.txt``. Gain is the slope of the least-squares line over the 11 residues from
−25 mV to +25 mV, the pedestal is its intercept divided by its slope, and INL is the largest distance
from the line in LSB of 1.5625 mV.

1. Common mode at the top plates
--------------------------------

In a Vcm-based top-plate-sampled SAR the residue sits at the input's common mode, which need not be
exactly VCM. With the top plates 42 mV low (0.858 V), charge sharing pulls both S nodes down by
α·42 mV before the lift, which is 30 mV at the plan's α of 0.71 and 32 mV in the deck. The P and N sides move together, so ΔT hardly changes, but the N
node at the top of the range is left much closer to VCM and its detector has less time to recover.
Every bench charges the plates to VCM ± V_res/2, so no row sees this.

The deck ``cases_common_mode.sp`` adds the top-plate common mode (``vcmin``) apart from VCM and runs
at ss and −40 °C. The N height is the N node's level above VCM at +25 mV after the lift.

=====  =====  =======  ========  ==========  ========  ========  =======
Gap    C_LS   vcmin    N height  Gain        Pedestal  INL       Missing
(ns)   (µm)   (V)      (mV)      (ps/mV)     (mV)      (LSB)     N edges
=====  =====  =======  ========  ==========  ========  ========  =======
0      2.0    0.900    40.8      32.60       64.5      0.550     0
0      2.0    0.858    9.2       n/a         n/a       n/a       11
0      2.0    0.942    72.3      31.14       66.8      0.029     0
0      2.4    0.900    60.5      31.25       66.6      0.036     0
0      2.4    0.858    29.0      50.06       51.2      1.161     5
0      2.4    0.942    91.9      31.42       66.2      0.005     0
2      2.0    0.900    40.8      30.98       67.2      0.021     0
2      2.0    0.858    9.2       39.70       56.8      1.808     2
2      2.0    0.942    72.3      31.15       66.8      0.029     0
2      2.4    0.900    60.5      31.22       66.7      0.020     0
2      2.4    0.858    29.0      31.57       66.1      0.185     0
2      2.4    0.942    91.9      31.43       66.2      0.005     0
=====  =====  =======  ========  ==========  ========  ========  =======

Where N edges are missing, the line is fitted to the remaining points only, and the run would fail
the ramp bench in any case. With the deck's own timing and lift, the 0.55 LSB of the design review
is reproduced at 0.9 V, and at 0.858 V no N edge is found at all. Either fix alone (70 mV of lift or
the 2 ns gap) still fails at 0.858 V. With both, as in the plan, INL rises from 0.020 LSB to
0.185 LSB, so the plan passes here, but a third of its INL margin is gone. The N node then starts
only 29 mV above VCM, less than the 41 mV that gave 0.55 LSB without the gap, so little room is
left for a larger common-mode error. A high common mode only helps.

**Conclusion.** The case is real and no bench covers it, although the plan's circuit passes at
0.858 V in this run. The ramp bench must also run with the top plates at VCM ± 42 mV, and the lift must
be sized at the lowest top-plate common mode.

2. CDAC capacitance above 1.0 pF
--------------------------------

G = α·C_S/I_D and V_PED = V_PED,node/α both depend on the CDAC's capacitance C_D through
α = C_D/(C_D + C_S). The benches use the locked 1.0 pF, and the CDAC sizing only has to give at
least that much. The deck ``cases_cdac.sp`` runs the ramp at tt and 27 °C with 1.0 pF and 2.0 pF on
each side.

=======  =====  ==========  ========  ========
C_D      α      Gain        Pedestal  INL
(pF)            (ps/mV)     (mV)      (LSB)
=======  =====  ==========  ========  ========
1.0      0.751  31.09       66.8      0.079
2.0      0.858  35.52       58.5      0.116
=======  =====  ==========  ========  ========

Doubling C_D raised the gain by 14.2 % and lowered the pedestal by 8.3 mV. ΔT at zero residue is the
same in both runs (2076.3 ps), because no charge moves when the top plates sit at VCM. Scaled to the
plan's design point (α = 0.71 at 1.0 pF, so C_S = 408 fF), the same step takes α to 0.830, the gain
up by 17.0 % and V_PED from 35 mV to 29.9 mV. That has two effects on the converter:

- The offset figure is taken against the design record's V_PED, so the VTC fed by 2 pF would read
  about −5 mV of offset with no mismatch at all, most of the ±6 mV row.
- At −25 mV with an offset of −6 mV, ΔT = G·(−25 − 6 + 29.9) mV is negative, so the one-polarity TDC
  loses the bottom of the range.

The time gain row itself only gets easier, and INL stays well inside its limit.

**Conclusion.** The case holds. The CDAC's top-plate capacitance must be bounded above as well as
below, and the ramp and mc benches must also run at the largest value the CDAC record gives, where
V_PED must still exceed 31 mV (the 25 mV range plus the 6 mV offset limit).

3. Input of the wake-up figure
------------------------------

A relative error e of the discharge current scales the whole ΔT = G·(V_res + V_PED) by 1/(1 + e),
while the validity criterion of wakeup_ns is a fixed 0.78 mV·G (plan, Figure definitions). The
allowed current error therefore depends on the input at which the figure is taken. The table was
computed by the post script for V_PED = 35 mV.

========  ===============  ============  ============
V_res     V_res + V_PED    Current high  Current low
(mV)      (mV)             (%)           (%)
========  ===============  ============  ============
−25       10               8.47          −7.25
0         35               2.28          −2.18
+25       60               1.32          −1.29
========  ===============  ============  ============

The deck ``cases_bias.sp`` confirms the scaling at tt and 27 °C with the ideal reference current
raised by 2 %. The unit is 0.78 mV·G = 24.29 ps, with G taken from the 1.0 pF ramp of case 2. The
feasibility circuit's pedestal is 66.8 mV, so the last column rescales the predicted change to the
plan's 35 mV.

========  =======  ===========  =======  =======  =========  ==============
V_res     ΔT       ΔT, ×1.02    Change   Change   Predicted  Predicted,
(mV)      (ps)     (ps)         (ps)     (units)  (units)    V_PED 35 mV
========  =======  ===========  =======  =======  =========  ==============
0         2076.3   2036.6       −39.8    −1.64    −1.68      −0.88
+25       2859.4   2805.3       −54.1    −2.23    −2.31      −1.51
========  =======  ===========  =======  =======  =========  ==============

The change grows with V_res + V_PED as expected. It falls 2 % to 4 % short of the prediction, most
likely because the part of ΔT set by the detector delays does not scale with the current. At the plan's
pedestal a 2 % current error would pass at mid-scale and fail at +25 mV, so a wake bench run at
mid-scale can accept NB settling that the converter's top input range does not.

**Conclusion.** The case holds. wakeup_ns must be taken at +25 mV, where the criterion allows only
1.3 % of current error.
