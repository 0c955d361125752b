Detector offset study
=====================

The detector of each side is two auto-zeroed, self-biased low-skew inverter stages (record parts detector_n and detector_p for stage 1, second_n and second_p for stage 2, see The VTC schematic, Devices). Their size sets their current. More current lowers the offset left after auto-zero, but the stages follow the corner and draw most of the block's supply current at ff and 125 °C. A larger stage-1 input lowers mismatch at the same current, but it loads S through the coupling capacitor. The plan gives the detector 1.0 mV σ of the offset budget (architecture, Budgets). With ideal switches the feasibility runs gave σ 1.94 mV at about 19 µA a stage and 3.27 mV at 8 µA (design review, review of the revised plan, 4, and design review, budgets 3). This study repeats the trade on the whole-VTC schematic with its real switches and picks the stage current.

The offset row requires the mean ± 3σ of 40 fixed-seed mismatch samples at tt and 27 °C to lie within ±6 mV. The study asks for |mean| + 3σ ≤ 4.5 mV, which leaves margin for the spread of 40 samples.

Points
------

The study variable is the current of stage 1 at tt and 27 °C with the block held in reset. The stages of the whole-VTC schematic (89fc732), from which every point is scaled, draw 14.3 µA (stage 1) and 8.8 µA (stage 2) a side there. Each current is taken at two stage-1 input areas:

* ×1 keeps the present lengths (detector_n 0.5 µm, detector_p 0.15 µm).
* ×4 doubles both lengths, and the widths are found again for the same current.

W_p/W_n of stage 1 stays at 0.5. Stage 2 keeps its lengths, and its widths are scaled by the factor found for stage 1 at ×1, so both areas of one current share one stage 2. A width that would fall under 0.42 µm is set to 0.42 µm and the device is lengthened in the same ratio instead. Sizes are rounded to 0.01 µm and every part keeps one finger. The width scale is found by bisection on the reset operating point (``reset_deck`` of ``tisko/checks/vtc.py`` with the drain currents of XMI1PN0 and XMI2PN0 added) until stage 1 is within 3 % of its target.

The study started at 6, 10, 15 and 25 µA. At 6 µA the ×4 area met the criterion, so 4 µA was added to find where it stops. Neither area meets it at 4 µA.

.. list-table:: Sizes (W / L in µm) and currents at tt, 27 °C in reset (µA)
   :header-rows: 1

   * - Point
     - detector_n
     - detector_p
     - second_n
     - second_p
     - Stage 1
     - Stage 2
   * - 4 µA, ×1
     - 0.61 / 0.5
     - 0.42 / 0.21
     - 0.42 / 0.52
     - 0.42 / 0.31
     - 3.86
     - 2.17
   * - 4 µA, ×4
     - 1.51 / 1
     - 0.76 / 0.3
     - 0.42 / 0.52
     - 0.42 / 0.31
     - 3.96
     - 2.17
   * - 6 µA, ×1
     - 0.76 / 0.5
     - 0.42 / 0.16
     - 0.51 / 0.5
     - 0.42 / 0.25
     - 6.22
     - 2.85
   * - 6 µA, ×4
     - 2.38 / 1
     - 1.19 / 0.3
     - 0.51 / 0.5
     - 0.42 / 0.25
     - 5.95
     - 2.85
   * - 10 µA, ×1
     - 1.13 / 0.5
     - 0.57 / 0.15
     - 0.76 / 0.5
     - 0.42 / 0.17
     - 10.30
     - 5.71
   * - 10 µA, ×4
     - 4.35 / 1
     - 2.17 / 0.3
     - 0.76 / 0.5
     - 0.42 / 0.17
     - 9.86
     - 5.71
   * - 15 µA, ×1
     - 1.57 / 0.5
     - 0.79 / 0.15
     - 1.05 / 0.5
     - 0.52 / 0.15
     - 15.11
     - 9.26
   * - 15 µA, ×4
     - 6.79 / 1
     - 3.39 / 0.3
     - 1.05 / 0.5
     - 0.52 / 0.15
     - 14.91
     - 9.26
   * - 25 µA, ×1
     - 2.62 / 0.5
     - 1.31 / 0.15
     - 1.75 / 0.5
     - 0.87 / 0.15
     - 24.99
     - 16.79
   * - 25 µA, ×4
     - 11.85 / 1
     - 5.92 / 0.3
     - 1.75 / 0.5
     - 0.87 / 0.15
     - 24.90
     - 16.79

Two points missed the 3 % window. At 6 µA ×1 (6.22 µA) and 4 µA ×1 (3.86 µA) detector_p sits at 0.42 µm and its length moves in steps of 0.01 µm near 0.16 µm to 0.21 µm, which is a larger step of current than the window. The bisection stops after 12 runs and keeps the closest size. The tables and the figure use the current found.

Note that "×4" is the label of the rule and not the drawn area. At twice the length a device draws well under half the current at the same width, so the ×4 width of detector_n came out 2.5 to 4.5 times its ×1 width, and its W·L grew 5 to 9 times. For the same reason a device lengthened at 0.42 µm draws less than its W/L suggests. Where the pfet of stage 2 is lengthened (4, 6 and 10 µA), stage 2 draws 46 % to 56 % of stage 1, against 62 % in the earlier design (14.3 µA).

Figures of each point
---------------------

Every point runs the mc bench once without mismatch and with seeds 1 to 40 at tt and 27 °C. The mc post script measures each sample against the record's V_PED (37.03 mV, ``[constant] pedestal_residue_mv``), which fitted the earlier design (14.3 µA) only. Each point's offsets are therefore taken against its own nominal run, offset(seed) − offset(nominal), and its own V_PED is 37.03 mV + offset(nominal). The 40 seeds run again at 1.25 pF on each top plate and are measured against the same V_PED of the point, as the project row at 1.25 pF does. There the pedestal at the residue is about 2.1 mV lower (−2.04 mV to −2.22 mV between the nominal runs), so that row's mean sits near −2 mV.

The supply current comes from the power bench at ff and 125 °C. The ramp bench runs at ss and ff, each at −40 °C and 125 °C, and a point's other rows hold (column OK) when every one of the four runs has time gain ≥ 30 ps/mV, INL ≤ 0.5 LSB, margin ≥ 2 ns and no missing edge. No mismatch sample failed and no ramp run missed an edge at any point.

.. list-table:: Offset against each point's own V_PED (mV), supply current and ramp figures
   :header-rows: 1

   * - Point
     - V_PED
     - Mean
     - σ
     - Bound
     - Bound at 1.25 pF
     - Supply at ff 125 °C (µA)
     - Least gain (ps/mV)
     - Largest INL (LSB)
     - Least margin (ns)
     - OK
   * - 4 µA, ×1
     - 37.06
     - 0.07
     - 2.38
     - 7.22
     - 8.78
     - 61.2
     - 36.1
     - 0.109
     - 2.34
     - yes
   * - 4 µA, ×4
     - 35.71
     - 0.17
     - 1.72
     - 5.32
     - 6.84
     - 61.3
     - 37.1
     - 0.122
     - 1.96
     - no
   * - 6 µA, ×1
     - 37.06
     - 0.12
     - 1.57
     - 4.84
     - 6.50
     - 72.9
     - 35.9
     - 0.064
     - 3.24
     - yes
   * - 6 µA, ×4
     - 34.58
     - 0.14
     - 1.21
     - 3.78
     - 5.42
     - 71.2
     - 38.2
     - 0.099
     - 2.67
     - yes
   * - 10 µA, ×1
     - 37.04
     - 0.12
     - 0.90
     - 2.84
     - 4.61
     - 97.4
     - 35.5
     - 0.042
     - 4.00
     - yes
   * - 10 µA, ×4
     - 32.63
     - 0.17
     - 0.86
     - 2.75
     - 4.38
     - 98.8
     - 39.8
     - 0.062
     - 2.99
     - yes
   * - 15 µA, ×1
     - 37.06
     - 0.07
     - 0.75
     - 2.33
     - 4.22
     - 124.6
     - 35.2
     - 0.034
     - 4.38
     - yes
   * - 15 µA, ×4
     - 31.33
     - 0.05
     - 0.71
     - 2.19
     - 4.04
     - 134.2
     - 41.3
     - 0.057
     - 3.15
     - yes
   * - 25 µA, ×1
     - 36.80
     - 0.10
     - 0.73
     - 2.27
     - 4.12
     - 181.7
     - 34.4
     - 0.039
     - 4.59
     - yes
   * - 25 µA, ×4
     - 29.83
     - 0.12
     - 0.61
     - 1.94
     - 3.71
     - 206.9
     - 42.2
     - 0.039
     - 3.21
     - yes

Bound is |mean| + 3σ (σ with n − 1) over the 40 samples at 1.0 pF. For comparison, the earlier design (14.3 µA) gave a mean of 0.109 mV and σ 0.761 mV, so 2.39 mV, from ``signoff sim signoff/vtc.toml mc --corner tt_room --schematic --samples 40``. The 15 µA ×1 point, close to it in size, gives 2.33 mV.

.. figure:: figures/offset_study.png

   σ and |mean| + 3σ at 1.0 pF (left axis) and the supply current at ff and 125 °C (right axis) against the stage-1 current found, for both areas. Drawn by ``studies/offset_study.py --figure-only`` from ``studies/offset_study.txt`` (89fc732 with uncommitted changes, see Runs).

σ falls quickly up to 10 µA and then hardly moves. At ×1 it is 2.38 mV at 3.9 µA, 0.90 mV at 10 µA and 0.73 mV at 25 µA. The ×4 area helps at low current (1.21 mV against 1.57 mV at 6 µA) and little above 10 µA, so above about 10 µA something other than the size of stage 1 sets σ. The study did not separate the sources. The mean stays within 0.2 mV of zero at 1.0 pF.

The ×4 input costs more than area. Its gate capacitance adds to the node at S, so the time gain at tt rises from 36.7 ps/mV to between 38.1 ps/mV and 45.6 ps/mV, V_PED falls to as little as 29.8 mV, and the least ramp margin falls by 0.4 ns to 1.4 ns. At 4 µA that margin is 1.96 ns at ×4, under the 2 ns row.

The supply current at ff and 125 °C runs from 61 µA at 4 µA to 207 µA at 25 µA ×4. Both 25 µA points exceed the 150 µA row, and the 10 µA points are just under the plan's 100 µA target.

Ramp rows of the project configuration
--------------------------------------

The four ramp corners above leave out the rows at plate common modes of VCM − 42 mV and VCM + 42 mV and at 1.25 pF. A second run takes those at all 15 corners for the points at 6 µA and 10 µA, where the margins are smallest.

.. list-table:: Project ramp rows at 15 corners (worst corner in parentheses)
   :header-rows: 1

   * - Point
     - Condition
     - Least gain (ps/mV)
     - Largest INL (LSB)
     - Least margin (ns)
     - Holds
   * - 6 µA, ×1
     - VCM − 42 mV
     - 35.75 (sf, 125 °C)
     - 12.9 (ss, −40 °C)
     - 4.77 (ss, −40 °C)
     - no
   * - 6 µA, ×1
     - VCM + 42 mV
     - 33.99 (ss, −40 °C)
     - 0.068 (ss, −40 °C)
     - 1.78 (ss, −40 °C)
     - no
   * - 6 µA, ×1
     - 1.25 pF
     - 38.13 (ff, 125 °C)
     - 0.065 (ss, −40 °C)
     - 3.23 (ss, −40 °C)
     - yes
   * - 6 µA, ×4
     - VCM − 42 mV
     - 36.84 (sf, 125 °C)
     - 12.1 (sf, −40 °C)
     - 4.27 (ss, −40 °C)
     - no
   * - 6 µA, ×4
     - VCM + 42 mV
     - 34.95 (ss, −40 °C)
     - 0.087 (ss, −40 °C)
     - 1.15 (ss, −40 °C)
     - no
   * - 6 µA, ×4
     - 1.25 pF
     - 40.52 (ss, −40 °C)
     - 0.107 (ss, −40 °C)
     - 2.66 (ss, −40 °C)
     - yes
   * - 10 µA, ×1
     - VCM − 42 mV
     - 35.42 (sf, 125 °C)
     - 0.338 (ss, −40 °C)
     - 5.54 (ss, −40 °C)
     - yes
   * - 10 µA, ×1
     - VCM + 42 mV
     - 34.22 (ss, −40 °C)
     - 0.053 (ss, −40 °C)
     - 2.53 (ss, −40 °C)
     - yes
   * - 10 µA, ×1
     - 1.25 pF
     - 37.78 (ff, 125 °C)
     - 0.047 (ss, −40 °C)
     - 3.99 (ss, −40 °C)
     - yes
   * - 10 µA, ×4
     - VCM − 42 mV
     - 37.45 (sf, 125 °C)
     - 10.4 (sf, −40 °C)
     - 4.66 (ss, −40 °C)
     - no
   * - 10 µA, ×4
     - VCM + 42 mV
     - 35.95 (ss, −40 °C)
     - 0.079 (ss, −40 °C)
     - 1.41 (ss, −40 °C)
     - no
   * - 10 µA, ×4
     - 1.25 pF
     - 42.30 (ss, −40 °C)
     - 0.084 (fs, −40 °C)
     - 2.99 (ss, −40 °C)
     - yes

With the plates 42 mV below VCM the slower stages lose linearity at the cold corners, and at 10 µA the ×4 input fails where ×1 holds. For 6 µA ×4 the fit read between 100 ps/mV and 181 ps/mV with INL of 9 LSB to 12 LSB at tt, ss and sf at −40 °C and at ss and 27 °C, and INL of about 1 LSB at ff and fs at −40 °C and at sf and 27 °C, although no edge was missing. We did not look at the waveforms. The symptom is that of a detector that has not recovered from sampling by the time the ramp arrives, as with the detector pair in the design review (Review of the whole-VTC schematic). With the plates 42 mV above VCM the ramp is longest and the slower stages run out of margin at ss and −40 °C.

Pick
----

``tisko.offset.pick`` takes the least current whose bound meets the criterion and whose four ramp corners hold, which is 6 µA at ×4 (``pick 6 x4`` in the study file). That point fails the project's rows inl_cm_low and margin_cm_high, so a record with it would fail sign-off.

The design takes 10 µA at ×1 (``designs/vtc.toml``), the least current that meets the criterion and holds every ramp row that was run (``pick_with_rows 10 x1``, the same rule with the rows of the second run added). Its sizes are detector_n 1.13 / 0.5, detector_p 0.57 / 0.15, second_n 0.76 / 0.5 and second_p 0.42 / 0.17 (W / L in µm, one finger each), with V_PED 37.04 mV. It gives a bound of 2.84 mV at 1.0 pF and 4.61 mV at 1.25 pF, 97.4 µA at ff and 125 °C, and its smallest ramp figures are 34.22 ps/mV and 2.53 ns (ss, −40 °C, plates 42 mV above VCM). Its largest INL is 0.338 LSB, with the plates 42 mV below VCM at ss and −40 °C, where the earlier design had 0.076 LSB. Compared with the earlier design (14.3 µA) it saves about 23 µA at ff and 125 °C for 0.45 mV more bound, and its V_PED is unchanged to within 0.01 mV.

No point between 6 µA and 10 µA was run. The INL with the plates 42 mV below VCM climbs from 0.338 LSB at 10 µA to 12.9 LSB at 6 µA at ×1, so a point between would sit near that edge, with less margin still once the layout adds its parasitics. That INL, and the 2.53 ns margin with the plates 42 mV above VCM, are the rows to watch after extraction.

Runs
----

Every figure here is from the schematic, at commit 89fc732 with the work tree carrying the uncommitted changes of this issue (among them the mc bench and ``tisko/offset.py``). The runs were started from the top of the repository with ``PDK_ROOT`` set, one ngspice thread a run:

.. list-table::
   :header-rows: 1

   * - Command
     - Output
   * - ``.venv/bin/python studies/offset_study.py 5``
     - the ``point``, ``offsets`` and ``pick`` lines of ``studies/offset_study.txt`` (38 min on 5 workers)
   * - ``.venv/bin/python studies/offset_study.py 5 --rows 6x4 10x1 10x4 6x1``
     - the ``rows`` and ``pick_with_rows`` lines of the same file (about 16 min)
   * - ``.venv/bin/python studies/offset_study.py --figure-only``
     - ``doc/figures/offset_study.png``, drawn from the point lines of the study file

The study file also keeps each point's 40 offsets at both capacitances. The following were not run: the offset at any other corner or on an extracted netlist, the project ramp rows for the 4, 15 and 25 µA points, the supply current at any corner other than ff and 125 °C, and currents between 6 µA and 10 µA.
