Noise of the VTC
================

The VTC's noise is the spread of the output time difference ΔT from one conversion to the next at a fixed residue, divided by the time gain. The specification's row asks for at most 0.6 mV rms at the residue at every corner, and the plan keeps the design at or under 0.45 mV at 125 °C so that the estimate from 100 conversions (about 7 % spread) does not cross the row by chance (design review, limits 3). Two benches measure it, a ``.noise`` bench that gives the densities and the sampled noise of each part, and a transient bench that converts 100 times at 0 mV with those sources inside the block. A hand calculation from the design record and the device tables stands beside both.

Where the noise comes from
--------------------------

Each side contributes the same terms, and the two sides add in power. Referred to the residue, a node error e on one side counts as e / α, because the residue moves S by α·V_res / 2 on each side.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Term
     - Mechanism
     - At the residue, both sides
   * - reset of S
     - kT/C_S left on S when RST opens. The auto-zero of stage 1 opens at the same time and takes S with its noise as its reference, and the charge sharing then leaves only α of it on S.
     - √(2kT/C_S)
   * - sampling
     - kT/C of the loop of top plate, switch and S when SAMPLE opens
     - √(2kT/(C_D series C_S))
   * - auto-zero switch of stage 1
     - the switch's share of kT/C_X1, which falls as its resistance gets small against 1/g_m of the stage
     - √(2 kT/C_X1 · x/(1+x)) · C_X1/(C_C α), x = g_m R_on
   * - stage 1, stored
     - the stage's own noise in unity feedback, held on C_X1 when RST opens
     - √(2 γkT/C_X1) · C_X1/(C_C α)
   * - stage 1 at the crossing
     - the stage's own noise while S passes VCM, a single pole: γkT/(A_0 C_L) at its input
     - √(2 γkT/(A_0 C_L)) · C_X1/(C_C α)
   * - stage 2
     - the same for stage 2, through stage 1's gain
     - small on paper, larger in the transient (below)
   * - discharge source
     - the output device's drain current noise over each side's ramp, and M_B's over the part of the ramp that only the P side has
     - √(S_I (T_P + T_N)/2 + S_B (T_P − T_N)/2) / (C_S α)

The kit's BSIM4 cards use ``tnoimod = 1``, whose drain current density is 4kT·V_dseff·g_m²/I_D. In saturation V_dseff·g_m/I_D is about 2, so the hand calculation takes γ = 2 for every transistor (``tisko/sizing/noise.py``).

The noise bench
---------------

``benches/noise.sp`` holds the block in three static states and runs ``.noise`` and AC analyses in each (the post script is ``python -m tisko.noise bench``).

* At the crossing, START is high and RST and SAMPLE low. Each S is held at VCM through 100 Ω without noise, so the discharge current has a DC path, and both detector stages are held at their threshold through 1 GΩ without noise, which leaves them open loop above about 1 kHz. The noise at every net where the transient bench injects a source, and the impedance of that net from an AC current probe, give the net's Norton current density. A source upstream is taken out where it reaches the net: M_B's share at S through NB, and stage 1's share at stage 2's output through its coupling capacitor.
* In reset (RST high), the noise held on S, X1 and X2 gives the sampled noise of the reset and auto-zero switches, less the part that the stage's own noise explains through the loop.
* In sampling (SAMPLE high), the noise held on S gives the sampling switch's share.

It prints each density in pA²/Hz (the mean over 10 MHz to 1 GHz), the node capacitances, the static figure of each term at the residue in mV and their root sum of squares, α, the discharge current and stage 1's noise bandwidth. Note that ngspice refuses ``.noise`` with the KLU solver that sign-off's runs take, so this deck sets ``.option sparse``. Sign-off runs only the benches that a row names, so the transient bench runs this deck again at each of its corners and prints the same figures with its own.

The transient noise bench
-------------------------

``benches/tnoise.sp`` converts once at 0 mV as a warm-up, four times each at −20 mV and +20 mV for the time gain, and then 100 times at 0 mV. Its post step, ``python -m tisko.noise transient`` (a command bench of sign-off, ``signoff/vtc.toml``), first runs the noise bench in the corner's folder and then the transient deck with these sources:

.. list-table::
   :header-rows: 1

   * - Source
     - Net
     - Kind
   * - discharge output, each side
     - ``xdut.xsrc.dp``, ``xdut.xsrc.dn``
     - white current, the S density less M_B's share
   * - M_B
     - ``ibias``
     - white current, shared by both outputs through NB
   * - stage 1 and stage 2, each side
     - ``xdut.y1p``, ``xdut.y1n``, ``xdut.y2p``, ``xdut.y2n``
     - white current, the stage's own Norton density
   * - reset and sampling, each side
     - ``xdut.sp``, ``xdut.sn``
     - one charge step a conversion after SAMPLE opens, √((α σ_reset)² + σ_sampling²)·C_S
   * - auto-zero switch of stage 1, each side
     - ``xdut.x1p``, ``xdut.x1n``, and the same draw taken from S
     - a step of C_X1·σ on X1, and C_C·σ out of S
   * - auto-zero switch of stage 2, each side
     - ``xdut.x2p``, ``xdut.x2n``
     - a step of C_X2·σ on X2

The white sources are samples every 100 ps, drawn with a fixed seed and read by an XSPICE ``filesource``, so the whole figure repeats from run to run. The charge steps are PWL sources drawn the same way. The post step prints noise_mv_rms = σ(ΔT)/G over the 100 conversions at 0 mV, the time gain of the same run, the count of conversions at 0 mV, missing edges and the spread of a σ from that many conversions (7.1 %).

Two choices differ from the plan, and the review table gives the cases. The plan's ``trnoise`` sources set a breakpoint at every sample, and together with the PULSE edges of the phases they stopped ngspice with "timestep too small" at times that depended only on the sample step (147.3 ns, 179 ns and 197.4 ns in three of our runs). The file source sets no breakpoint and adds no time points. A charge put on X1 alone after the auto-zero opens acts as if it were 1.7 times larger than the same error held at the release, because the coupling capacitor's share of that charge must also leave S, so the stage 1 step takes that share from S.

The transient bench runs with a 50 ps step and ``trtol = 1`` with KLU. Over one noise realisation, one-off runs of ``tisko.noise.transient`` with either setting (their script is not kept) gave these figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - G, 20 ps
     - G, 50 ps
     - noise, 20 ps
     - noise, 50 ps
     - time, 20 ps
     - time, 50 ps
   * - tt, 27 °C
     - 36.977 ps/mV
     - 36.983 ps/mV
     - 0.5655 mV
     - 0.5659 mV
     - 244 s
     - 143 s
   * - ss, −40 °C
     - 37.144 ps/mV
     - 37.112 ps/mV
     - 0.4997 mV
     - 0.4909 mV
     - 240 s
     - 133 s
   * - ff, 125 °C
     - 35.887 ps/mV
     - 35.917 ps/mV
     - 0.6564 mV
     - 0.6544 mV
     - 240 s
     - 136 s

The gain agrees within 0.09 % and the noise within 1.8 %, a quarter of the estimate's spread, at 0.57 times the cost (six runs at once on 8 cores, so the times are long for one core). The 50 ps step reads slightly low at ss and −40 °C, where the noise is furthest from its row.

Nets to label in the layout
---------------------------

The sources and probes reach these nets by their hierarchical names, so the layout must label them in the top cell for the extracted netlist to keep them: SP, SN, X1P, X1N, Y1P, Y1N, X2P, X2N, Y2P, Y2N, DP and DN (inside ``vtc_source``), and the IBIAS pin.

Contributors
------------

Each source of the transient bench was run alone over the same realisation by ``studies/noise_shares.py`` (output in ``studies/noise_shares.txt``), and the shares add in power to within 3 % of the whole figure. The whole figures are from ``signoff run signoff/vtc.toml``, the static figures from the noise bench inside it and the prediction from ``python -m tisko.sizing.noise``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Term
     - tnoise, 27 °C
     - static, 27 °C
     - predicted, 27 °C
     - tnoise, 125 °C
     - static, 125 °C
     - predicted, 125 °C
   * - stage 1 (its white source: stored at the auto-zero and at the crossing)
     - 0.376
     - 0.256 and 0.373
     - 0.188 and 0.359
     - 0.438
     - 0.277 and 0.446
     - 0.216 and 0.432
   * - per-conversion steps (reset, sampling, both auto-zero switches)
     - 0.283
     - 0.140, 0.157, 0.166, 0.007
     - 0.148, 0.174, 0.121
     - 0.336
     - 0.161, 0.172, 0.205, 0.008
     - 0.170, 0.200, 0.139
   * - discharge outputs
     - 0.302
     - 0.349
     - 0.357
     - 0.333
     - 0.380
     - 0.373
   * - stage 2
     - 0.064
     - 0.029
     - 0.035
     - 0.091
     - 0.040
     - 0.051
   * - M_B
     - 0.032
     - (in the discharge figure)
     -
     - 0.033
     -
     -
   * - whole figure, at tt
     - 0.566
     - 0.632
     - 0.599
     - 0.642
     - 0.720
     - 0.681

All figures are in mV rms at the residue. Stage 1 is still the largest share, then the discharge outputs and the switches' kT/C, each of which no longer stands far behind. The prediction's stage 1 and discharge terms follow the transient runs, and it takes the stored part of stage 1 lower than the noise bench because the bench integrates the stage's flicker noise from 10 kHz, which the auto-zero cancels.

Results at 15 corners
---------------------

``signoff run signoff/vtc.toml`` on the commit that carries this text (schematic of vtc) and ``tisko compare`` after it:

.. list-table::
   :header-rows: 1

   * - Corner
     - noise (mV rms)
     - predicted (mV)
     - ratio
   * - tt_cold / tt_room / tt_hot
     - 0.517 / 0.566 / 0.642
     - 0.544 / 0.599 / 0.681
     - 1.05 / 1.06 / 1.06
   * - ff_cold / ff_room / ff_hot
     - 0.504 / 0.553 / 0.654
     - 0.566 / 0.625 / 0.712
     - 1.12 / 1.13 / 1.09
   * - ss_cold / ss_room / ss_hot
     - 0.492 / 0.570 / 0.671
     - 0.525 / 0.576 / 0.653
     - 1.07 / 1.01 / 0.97
   * - sf_cold / sf_room / sf_hot
     - 0.504 / 0.567 / 0.643
     - 0.549 / 0.603 / 0.683
     - 1.09 / 1.06 / 1.06
   * - fs_cold / fs_room / fs_hot
     - 0.544 / 0.583 / 0.646
     - 0.540 / 0.596 / 0.680
     - 0.99 / 1.02 / 1.05

Each figure has a spread of 7.1 % (one σ of a σ from 100 conversions). The row holds at the ten room and cold corners and is missed at the five hot ones, worst at ss_hot with 0.671 mV. The prediction at 125 °C is 0.65 mV to 0.71 mV, well above the plan's 0.45 mV target. ``tisko compare`` gates the ratio at each corner of the noise row to a factor of 1.4, five times the spread, so a prediction twice or half the figure fails; ``tests/test_compare.py`` holds the gate at its limits in both directions.

Mending
-------

The design of the offset study read 0.697 mV at tt and 27 °C and 0.797 mV at tt and 125 °C. The review table (Review of the noise benches) gives every attempt with its effect on the margin, the INL and the current. The design now has a coupling capacitor of 903 fF in place of 300 fF, which lowers the auto-zero's noise at no cost on the other rows, and 7.6 fF of load on stage 1's output, which narrows its noise band. The load alone broke the INL and the margin at ss and −40 °C, so stage 1 is twice as wide to keep its speed there, at the cost of 41 µA more at ff and 125 °C (138.2 µA in all, under the specification's 150 µA and over the plan's 100 µA target). A mirror with a lower g_m/I_D would cut the discharge term, but vtc_source cannot draw the narrow fingers it needs, and a longer mirror would slow NB's wake-up about 1.7 times. A larger C_S made the figure worse, because every detector term is referred through 1/α.

The table above is of the record that the noise step left. On the record that ``tisko size`` now writes (C_S 224.1 fF, stage 1 at 3.825/2 and 7.855/0.2 µm sized for its offset share at ss and −40 °C, I_D 4.5 µA from a mirror of four 1/8 µm fingers, START 21 ns), ``make characterise`` at 89c41ef reads 0.402 mV to 0.520 mV (ff_hot) on one noise realisation, the seed 1 that every run draws, and ``signoff run signoff/vtc.toml`` reads the same figures at its six corners. The same bench with seeds 2 to 6 at the five hot corners (``signoff sim signoff/vtc.toml tnoise --schematic``, its command run again with SIGNOFF_SEED set, at c871c10) reads higher than seed 1 with four of the five seeds at every one of them, and over the row with one seed at ff_hot and two at the other four, up to 0.660 mV at fs_hot. The root mean square of a corner's six figures is 0.569 mV to 0.577 mV, an estimate over 600 conversions with a spread of about 3 %, so at the hot corners the noise lies at the 0.6 mV row and not inside it. ``tisko compare`` holds the prediction within 1.25 to 1.32 of the bench at the 15 corners. The row stays in ``signoff/pending`` because the whole VTC is not laid out. CI runs the transient noise bench at tt and 27 °C and at the five hot corners only, as the locked limits set, and ``make characterise`` runs it at all 15. The runs that would tell which of the changes of the offset step lowered the noise were not made.

Limits of the method
--------------------

* The white sources take the density's mean over 10 MHz to 1 GHz, so stage 1's flicker noise below 10 MHz is not injected. The auto-zero cancels most of it. The flicker that the band takes in was about 15 % of stage 1's density at tt and 27 °C in the design of the offset study.
* The noise of the lift drivers and the steering switches reaches S in the crossing state and is lumped into the discharge source's density, about 2 % over the output devices' own at tt and 27 °C. The output gates have no source.
* A figure from one noise realisation repeats exactly, so a change of the design is seen without the estimate's spread. The spread still applies to the figure as an estimate of the true noise.
