# tisko

tisko sizes, draws and checks the direct-discharge voltage-to-time converter (VTC) of a duty-cycled 10-bit TDC-assisted SAR ADC on the sky130 1.8 V devices. `tisko size` sizes the whole VTC from a specification input and writes the design record (`designs/vtc.toml`), from which tisko writes SPICE netlists and gdstk layouts and hands them to the machine's sign-off command. It also sizes the coarse CDAC's unit capacitor and the StrongARM comparator of the converter around the VTC, each with a netlist and benches that hold its predictions (CDAC and comparator, below).

| Cell | Content | Area (µm²) | Wiring (fF) | DRC | LVS | PEX |
|---|---|---|---|---|---|---|
| vtc_cap | C_S, C_LS and C_PED of both sides (dummy pedestal on N), each side in a P+ guard ring | 480.4 | 30.1 | pass | pass | pass |
| vtc_source | reference M_B, two always-on discharge outputs interdigitated with end dummies, steering pairs into SP, SN or DUMP | 1232.3 | 66.9 | pass | pass | pass |
| tisko_devices | one of each generator at small sizes (nfet, pfet with its n-well tap, cap_mim_m3_1) in a guard ring, so that sign-off also checks the pfet generator | 270.7 | 5.9 | pass | pass | pass |
| vtc | the whole VTC around both cells: switches, lift latch, two auto-zeroed detector stages a side, output gates (schematic, `doc/vtc_schematic.rst`) | not drawn yet | | | | |

The areas and wiring capacitances are those of `make test` (the `signoff run signoff/vtc.toml` in it) on the commit that carries this table. In CI the ramp and power benches run at the 15 corners on the schematic of the whole VTC, which is not laid out yet, the ramp's interface-end conditions (plates at VCM ± 42 mV, 1.25 pF) at the five corners where they bind in the characterisation, the transient noise bench at tt and 27 °C and at the five hot corners, and the mc bench with 40 mismatch samples at tt and 27 °C and at ss and −40 °C, so no row is judged after extraction; these are the first two of the plan's CI cuts (architecture, CI table), and the characterisation runs the interface conditions at all 15 corners and the offset at 1.25 pF. In that run the least time gain is 61.13 ps/mV (at least 30, with the top plates 42 mV below VCM at sf_hot), the largest INL 0.095 LSB (at most 0.5, with the plates 42 mV below VCM and 1.25 pF at ss_cold), the largest supply current 121.8 µA at ff and 125 °C (at most 150), the noise at most 0.520 mV rms at ff_hot on one noise realisation (at most 0.6), and the offset's mean ± 3σ lies between −3.21 mV and 3.03 mV at tt and 27 °C and between −3.96 mV and 5.75 mV at ss and −40 °C (within ±6 mV), all on the schematic. At the hot corners most other realisations of the same noise bench read higher, and some over 0.6 mV, so there the noise lies at the row and not inside it (`doc/noise.rst`, Mending). With the drawn cells vtc_cap and vtc_source extracted and the rest of the VTC on its schematic, the offset row is missed at tt and 27 °C (−0.92 mV to 6.10 mV) and at ss and −40 °C (−1.42 mV to 9.25 mV): the drawn wiring raises the pedestal without mismatch by 2.5 mV and 3.4 mV against the record's V_PED, which is measured on the schematic, and σ moves from 1.04 to 1.17 mV and from 1.62 to 1.78 mV (`studies/offset_extracted.txt`, 40 samples each). All rows hold at VDD = 1.8 V; at ss and −40 °C the time gain row holds with the supply 5 % low (38.5 ps/mV at 1.71 V) and fails 10 % low (6.1 ps/mV at 1.62 V), while tt and 27 °C and ff and 125 °C hold 10 % low (`studies/supply_low.txt`, plates at VCM, 1.0 pF). `make characterise` at 89c41ef, on the same record, meets every row on the schematic at the 15 corners, with the noise at 0.402 mV to 0.520 mV rms on one realisation, at the row at the hot corners as above, and the offset within −4.22 mV to 5.75 mV at every one of the 15 corners over 40 samples each (`doc/vtc_corners.rst`). At the four crossings, with the plates as kit MIM at VCM ± 42 mV and 1.0 or 1.25 pF, the ramp rows hold on the schematic, with the largest INL 0.330 LSB at ss_cold_rc_low with the plates 42 mV below VCM and 1.25 pF and the least margin 2.83 ns (`studies/crossings.txt`); the power bench and the extracted netlist are not run there yet (`signoff/pending`). Every size of the record but the logic, the output gates, the SAMPLE and START buffers and the RST delay comes from the equations of `tisko size` (`doc/sizing.rst`). The wake-up row has no bench yet. Every open row stands in `signoff/pending` with its figure and every other part that is not built.

## Use

```
make          # sets up .venv, builds the device tables, runs tisko size on the embedded specification input, and builds every netlist and layout from the design record
make test     # pytest, then signoff run signoff/vtc.toml, tisko compare and tisko compare-blocks
```

`make characterise` (`signoff run signoff/vtc_characterisation.toml`, then `tisko compare` on its figures) runs the ramp, power and transient noise rows at all 15 corners and draws the offset over 40 samples at each of the 15 in the own row `offset_corners`; the locked offset row and the offset at 1.25 pF draw their samples at tt and 27 °C only, and the offset at ss and −40 °C has its own row, `offset_ss_cold`, as in CI. It is not part of `make test` or CI, and it must end with no open row before a release. CI runs the noise row at tt and 27 °C and at the five hot corners only, as the locked `signoff/vtc.limits.toml` sets, and the characterisation holds it at all 15.

`tisko compare` holds the predictions that `tisko size` writes to `build/size/predicted.toml` against sign-off's `spec/values.csv` and fails past any of the limits below. It takes the noise row's corners from the locked limits of the configuration that made the figures (`--limits`, default `signoff/vtc.limits.toml`).

| Figure | Measured by | Limit |
|---|---|---|
| Offset σ at 1.0 pF | sign-off's 40 samples (from the mean ± 3σ bounds of row `offset`), and seeds 101 to 200 (`studies/offset_seeds.toml`) | a factor of 1.5 either way, for each |
| Offset σ at ss and −40 °C, and at every corner in the characterisation | the bounds of row `offset_ss_cold` (and of `offset_corners` in the characterisation), 40 samples each, against the predicted σ at that corner | a factor of 1.5 either way |
| Offset mean at 1.0 pF and 1.25 pF | the midpoint of the bounds of rows `offset` and `offset_cdac_max` (the characterisation's alone; CI prints it as not drawn) | within 1 mV of the prediction, and at 1.0 pF within 3σ/√40 of V_PED |
| Detector offset (detector_first, detector_second) | one-σ delvto shifts of their device groups in the nominal mc bench, run by `tisko compare` | a factor of 1.5 either way on the root sum of squares |
| Noise | the tnoise bench at the noise row's corners (six in CI, 15 in the characterisation) | a factor of 1.4 either way at every corner |
| Time gain and supply current | the ramp and power benches at the 15 corners | 10 % |

The detector's shift runs are 16 runs of ngspice (8 device groups at −1σ and +1σ), which took 1.6 minutes on two cores. The output gates' 16 groups would add about 4.5 minutes for 0.2 mV, so their term is printed with the other contributors only.

The 100 samples of other seeds take about 10 minutes on two cores, so they are run outside CI and kept in `studies/offset_seeds.toml` with the sha256 of the design record they were drawn on. `tisko compare` refuses the file when the record has changed since, so the run is repeated and the file committed with every new `designs/vtc.toml`:

```
.venv/bin/python -m tisko.sizing.offset --samples 100 --first-seed 101 --seeds-out studies/offset_seeds.toml --workers 2
```

`tisko size` (`--spec FILE` for another input, `--out FILE` for the record) reads the specification input embedded in `tisko/sizing/vtc.toml` (conditions, the locked rows, the interface ranges of C_D and of the plates' common mode, the phases, and the targets tighter than the rows with their reasons), the device tables and the kit's MIM density. It sizes C_S, the reference current, the sampling switch, the mirror, C_LS and C_PED, both detector stages (stage 2 at the least width with its threshold at VCM, stage 1 at the widest PMOS its gain target allows and the least current that meets both its delay target and its offset share at ss and −40 °C), the coupling capacitors, stage 1's load, the auto-zero switches, the reset gate and the steering pair, prints each size as wanted and drawn, measures V_PED on the written record with one run of the mc bench, and writes `build/size/vtc.toml` and `build/size/predicted.toml`. Sign-off's `[[rebuilt]]` check holds the committed `designs/vtc.toml` equal to the built one, so the record is changed only by running `tisko size --out designs/vtc.toml`. An input that no design meets stops it with the binding row and equation, and nothing is written. It then predicts the time gain, supply current, noise, detector delay, trip points, NB's settling and the offset σ at the 15 corners and the offset's contributors at tt and 27 °C, stops when the offset σ passes its target at any corner, and writes them to `build/size/predicted.toml`. `python -m tisko.sizing.report` writes `doc/sizing.rst` with the equations and the figures per corner, and pytest fails when the committed copy differs from the one written from the built record and predictions. The detector sizes are iterated with the signal path until a pass repeats the drawn sizes of an earlier one. When the passes since then form a cycle, the pass with the widest stage 1 is kept (then the larger sizes, part by part), because stage 1 is sized to its delay target and the wider grid point meets it with room to spare. No repeat within 12 passes stops the sizing with the parts that still move. The reset gate of S is sized from its offset share and its time constants in RST at the slowest corner, with its RST buffers at one finger for every four of its fingers, and the steering pair from its offset share (`[fixed.reset]` and `[fixed.steer]` give their fixed dimensions). The logic, the output gates and the other input buffers are fixed parts of the input, and so is the RST delay, whose length comes from `studies/zero_release.txt`. Each pass prints one line of progress.

`make` writes `build/tables/{device}_{process}.npz`, `build/netlist/{cell}.spice` and `build/gds/{cell}.gds`. The stages can also be run alone (`.venv/bin/tisko tables`, `.venv/bin/tisko netlist`, `.venv/bin/tisko layout`), the last two each with `--record FILE` for another design record, given before or after the stage. The tables are rebuilt only when the kit's models or the table generator change, and `make build` (which the planted faults run) never rebuilds them.

## CDAC and comparator

`tisko size` also sizes the coarse CDAC's unit capacitor and the StrongARM comparator that the next release draws around the VTC. They read the `[cdac]` and `[comparator]` tables of the same specification input, and `tisko size` writes `designs/cdac.toml` and `designs/comparator.toml` (with `--cdac-out` and `--comparator-out`), which sign-off's `[[rebuilt]]` checks hold equal to the built ones as for the VTC. `tisko netlist` writes `cdac.spice` (one side: 128 cap_mim_m3_1 units, the bottom-plate switches to VREFP, VCM and VREFN, and the bootstrapped top-plate sampling switch) and `comparator.spice` (StrongARM latch and output inverters). Neither block is laid out, and their logic comes with them in the next release, so sign-off has no rows of theirs yet (pending `unbuilt:cdac:block` and `unbuilt:comparator:block`). `doc/sizing.rst` gives both equations and their figures.

The comparator is sized first, because its input capacitance belongs to the CDAC's top-plate total. A coarse decision error may be 12.75 mV before the fine range runs out, and the input splits it into 1.5 mV of offset mean, 7.5 mV of 3σ, 2.75 mV of CDAC settling and the 1 mV decision window. The CDAC's top plate must lie between 1.0 pF and 1.25 pF a side at the nominal cap corner, and 3σ of the DNL at the MSB transition must be at most 0.5 fine LSB. An input that no size meets stops `tisko size` with the bound that fails, and nothing is written.

`tisko compare-blocks` (in `make test`, after `tisko compare`) runs the benches of `benches/comparator/` and `benches/cdac/` on the netlists and fails past any of these limits:

| Figure | Bench | Limit |
|---|---|---|
| Comparator offset σ | `offset.sp`, 40 mismatch samples at tt and 27 °C (seeds 1 and 2, 20 a run), each found by a search over successive decisions | a factor of 1.4 either way, and the mean within 1.5 mV |
| Decision time for 1 mV | `decision.sp` at the 15 corners, both signs, the wrong output failing the run | 25 % at tt and 27 °C and at ss and −40 °C, and at most 2 ns at every corner |
| Energy per decision | `energy.sp` at tt and 27 °C | a factor of 1.5 |
| Comparator input capacitance in reset | `capacitance.sp` at tt and 27 °C | 15 % |
| CDAC top-plate capacitance | `capacitance.sp` at tt and 27 °C, with the comparator's measured input and the wiring that the equation assumes | 3 % |
| Sampled noise | `noise.sp` at tt and 125 °C, `.noise` of the charge that the top plate holds when SAMPLE falls | 10 % |
| DNL σ at the MSB transition | `dnl.sp`, 40 mismatch samples at tt (seeds 1 to 5, 8 pairs of arrays a run) against a run without mismatch | a factor of 1.4 either way |
| Settling of the largest step | `settling.sp` at ss and −40 °C | a factor of 1.5 |
| Tracking error after 8 ns | `tracking.sp` at ss and −40 °C, a step from 0.5 V to 1.3 V | a factor of 1.5 |
| Injection step as SAMPLE falls | `injection.sp` at tt and 27 °C | 25 % or 1 mV |

## Device tables

`tisko tables` runs six ngspice processes over `--jobs` workers (default: the core count), one thread and one run folder each. Five of them sweep one finger of nfet_01v8 and pfet_01v8 at every grid geometry (L from 0.15 µm to 8 µm, finger width from 0.42 µm to 5 µm, with a device in every model bin between) over V_GS, V_DS, V_SB and the three temperatures at one process corner each. The sixth holds 200 mismatched instances per point on tt_mm and gives A_VT and A_β. Each run loads the models once. `tisko tables --report` writes `doc/device_tables.md` and its figure from the built tables, with the timing of each build.

```
$ .venv/bin/tisko lookup nfet_01v8 --process ss --temp -40 --l 2 --w 2 --fingers 4 --gm-id 15 --vds 0.6 --vsb 0
```

prints one `name = value unit` line for each of id, gm, gds, cgg, vth, gm_id, ft, tau and vgs, in SI units and for all fingers together. The bias is given in magnitudes, by `--vgs` or by `--gm-id`, and is interpolated. A geometry or temperature that is not a table point is refused with the nearest grid values, and so is a bias outside the sweep. `tisko.tables.lookup` also snaps a wanted W and L to a drawn size (`snap`) and finds the corner of the 15 with the least or greatest value of a figure (`extreme`).

Every transistor finger in the netlists carries AD, AS, PD and PS from the diffusion that the layout generator draws for it, a diffusion between two gates split between its two fingers, with the perimeter counting the gate edge (BSIM4 perMod = 1, the kit's default, and Magic's extraction both count it). `tests/test_junctions.py` holds each net's sums against the diffusion measured in the GDS.

## Tools

The project needs, on PATH: ngspice 45, Magic, Netgen, KLayout and `signoff`, the machine's sign-off command, with the sky130A kit under `$PDK_ROOT`. `signoff` runs the kit's DRC (KLayout and Magic), LVS (Magic and Netgen) and extraction, and holds the figures against the locked specification table in `signoff/vtc.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Every Python package that the specification names (numpy, scipy, sympy, gdstk, pytest) is served by the package index, so none was replaced. The report's figure is drawn with matplotlib.

## Layout

| Path | Content |
|---|---|
| `tisko/pdk.py` | sky130 layers, rule values (cited by their names in the kit's Magic and KLayout decks), the 5 nm grid, the model library |
| `tisko/layout/devices.py` | nfet_01v8 and pfet_01v8 rows, cap_mim_m3_1, taps and guard rings |
| `tisko/layout/route.py` | wires and via stacks |
| `tisko/layout/vtc.py` | the VTC cells, drawn as two halves mirrored about x = 0 |
| `tisko/layout/sampler.py` | the generator sample cell tisko_devices |
| `tisko/netlist.py` | the schematic netlists, among them the whole VTC (`vtc`) |
| `benches/` | the ramp, power and tnoise benches that sign-off runs at every corner, the mc bench of the offset rows (40 mismatch samples at tt and 27 °C, and at ss and −40 °C in row `offset_ss_cold`), and the noise bench whose `.noise` runs give the tnoise bench its sources. The ramp and mc benches step at 30 ps at −40 °C and at 40 ps at 27 and 125 °C, both with trtol=1, where each holds the figures of a 20 ps step (`studies/step_by_temperature.txt`) |
| `tisko/noise.py` | the noise bench's densities and sampled switch noise from its files, and the tnoise bench (`python -m tisko.noise transient`, a command bench of sign-off) with its sources and post step |
| `tisko/sizing/operating.py` | the block's operating point on the device tables (`Devices`, the mirror, the inverters and each part's current), which the equations, the offset, noise, bias and stage models share |
| `tisko/sizing/runs.py` | the nominal mc run and the shifted runs of each device group that the offset and stage models are held against |
| `tisko/sizing/noise.py` | the noise at the residue predicted from its contributors at any corner (`python -m tisko.sizing.noise`) |
| `tisko/compare.py` | `tisko compare`, the predictions of `tisko size` against sign-off's figures |
| `tisko/conversions.py` | the post script of the ramp and mc benches: output edges in each START window, time gain, INL, margin and missing edges, and a sample's offset against the record's V_PED |
| `tisko/offset.py` | mismatch samples of the mc bench for pytest and the studies, their mean and σ, and the offset study's choice of detector current |
| `tisko/checks/vtc.py` | the time gain and supply current calculated from an operating point of the block in reset, and a bench runner for pytest |
| `tisko/sizing/offset.py` | the offset σ predicted from its contributors, with a sensitivity run of each device group (`python -m tisko.sizing.offset`, `doc/offset_prediction.rst`) |
| `tisko/sizing/stages.py` | the large-signal delays of the detector stages and output gates at any corner, integrated on the device tables, and each device's share of the offset through them (`python -m tisko.sizing.stages`, `doc/stage_delays.rst`) |
| `tisko/sizing/delvto.py` | how far a `delvto` shift moves a finger's drain current against g_m·ΔV_T, from ngspice operating points, for the stage model (`doc/stage_delays.rst`) |
| `tisko/checks/capacitance.py` | ngspice measurement of each netlisted capacitor against the record |
| `tisko/checks/junctions.py` | each net's drain and source junction area and perimeter in a netlist against the diffusion drawn in the GDS |
| `tisko/tables/` | the device table decks (`deck.py`, `grid.py`), their runs (`build.py`), the look-up and snapping (`lookup.py`) and the report (`report.py`) |
| `tisko/checks/spice.py` | batch ngspice runs of the checks and the values they print, with the kit's ngspice start-up file (`spinit`, HSPICE compatibility) as sign-off's runs have it, so that a mismatch seed draws the same sample in pytest, the studies and sign-off |
| `tisko/checks/tables.py` | second simulations of the tables: a direct operating point, an AC drive of the gate for C_gg and a pair Monte Carlo for A_VT |
| `tisko/sizing/` | `tisko size`: the specification input (`vtc.toml`), the signal-path equations in sympy (`equations.py`), the detector equations (`detector.py`), the reset gate's and steering pair's equations (`switches.py`), the bias equations (`bias.py`), the sizing and prediction (`size.py`) and `doc/sizing.rst` (`report.py`) |
| `designs/vtc.toml` | the design record, written by `tisko size` |
| `tisko/sizing/cdac.py`, `tisko/sizing/strongarm.py` | the sizing equations and predictions of the CDAC unit with its switches and of the StrongARM comparator, with the number, table and file readers they share in `tisko/sizing/inputs.py` |
| `tisko/cdac.py`, `tisko/comparator.py` | their netlists, bench runs and comparisons (`python -m tisko.cdac`, `python -m tisko.comparator`, both run by `tisko compare-blocks`) |
| `benches/cdac/`, `benches/comparator/` | the benches of both blocks |
| `designs/cdac.toml`, `designs/comparator.toml` | their design records, written by `tisko size` |
| `signoff/` | sign-off configurations (`vtc.toml` for CI, `vtc_characterisation.toml`, `vtc_crossings.toml`), the cells, benches and own rows that all three include (`vtc_benches.toml`), the locked limits and the pending list |
| `tests/` | pytest, with `cases/` (inputs written here), `fixtures/` (files from elsewhere, such as sign-off's offsets of one run) and `faults/` (deliberate test bugs) |
| `tisko/steps.py` | the figures of the ramp bench at a faster time step held against those at 20 ps (`python -m tisko.steps`), for the step study |
| `studies/` | sizing runs kept as scripts with their outputs, among them the offset study (`offset_study.py`), the noise shares (`noise_shares.py`), the offset of seeds 101 to 200 (`offset_seeds.toml`), the KLU comparison (`klu.txt`), each part of the node S against ngspice (`node_capacitance.py`) and the time step of the ramp and mc benches (`step_study.py`, `step_by_temperature.py`) |
| `doc/` | the design review table and reports, among them `device_tables.md` (generated), `offset_study.rst`, `offset_prediction.rst` and `noise.rst` |

## Planted faults

| Fault | Planted as | Must fail |
|---|---|---|
| poly_spacing | `tests/faults/poly_spacing.patch`, gate-to-gate spacing cut to 0.19 µm | drc |
| cap_node_short | `tests/faults/cap_node_short.py`, a via stack from the SP lead to the guard ring in the built vtc_cap GDS | lvs |
| mirror_w_doubled | `tests/faults/mirror_w_doubled.patch`, the discharge outputs twice as wide as the reference in the design record (the netlists are rebuilt, the layout generator refuses unequal widths) | spec:time_gain |
| ls_unequal_l | `tests/faults/ls_unequal_l.patch`, the P side's level-shift capacitor 10 % longer than the N side's in the design record (the netlists are rebuilt, the layout generator refuses an unequal pair) | spec:offset |
| detector_offset_halved | `tests/faults/detector_offset_halved.patch`, both detector stages' offset terms halved in the prediction of `tisko size`; pytest applies it to a copy of the package | the detector share against its shift runs (`tests/test_sizing.py`) |
| gain_current_doubled | `tests/faults/gain_current_doubled.patch`, the discharge current taken twice in the time-gain equation of `tisko size`; pytest applies it to a copy of the package | the predicted time gain against sign-off's (`tests/test_sizing.py`) |
| pfet_id_sign | `tests/faults/pfet_id_sign.patch`, the look-up gives the pfet drain current a negative sign; pytest applies it to a copy of the package | the comparison with a direct operating point (`tests/test_tables.py`) |
