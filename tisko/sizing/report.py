"""doc/sizing.rst from the sizing equations, the written record and tisko size's predictions."""
import argparse
import sys
import tomllib
from pathlib import Path

import sympy as sp

from tisko import record
from tisko.sizing import bias, cdac, detector, strongarm, switches
from tisko.sizing import equations as eq
from tisko.sizing import size

BLOCK_RECORDS = {"cdac": Path("designs/cdac.toml"), "comparator": Path("designs/comparator.toml")}
UNITS = (("_ff", "fF"), ("_pf", "pF"), ("_mv", "mV"), ("_uv", "uV"), ("_ns", "ns"), ("_lsb", "LSB"), ("_fj", "fJ"),
         ("_v", "V"))

# the value of each equation at tt and 27 C (from [nominal] of predicted.toml) and where it binds
VALUES = {
    "alpha": ("alpha", "", "C_D = 1.0 pF, the least of the interface range"),
    "G": (None, "ps/mV", "least of the 15 corners, the time-gain target of the input"),
    "v_samp": ("noise_sampling_mv", "mV", "125 C, C_D = 1.0 pF"),
    "v_reset": ("noise_reset_mv", "mV", "125 C; this share sets C_S"),
    "s": ("slope_mv_per_ns", "mV/ns", "tt, 27 C"),
    "V_LS": ("lift_mv", "mV", "at S, tt, 27 C"),
    "V_PED": ("pedestal_residue_mv", "mV", "C_D = 1.0 pF; measured on the record as pedestal_residue_mv"),
    "T_N": ("ramp_n_slow_ns", "ns", "ss, -40 C, low cap corner, plates 42 mV below VCM, 1.25 pF; sets C_LS"),
    "T_P": ("ramp_p_slow_ns", "ns", "ss, -40 C, high cap corner, plates 42 mV above VCM, 1.25 pF, with the V_PED "
            "measured on the record; the sizing takes V_PED from its equation"),
    "epsilon": ("unsettled_slow_high", "", "ss, -40 C, plates 42 mV above VCM, 1.25 pF; sets the switch"),
    "sigma_D": ("mirror_offset_mv", "mV", "tt, 27 C, against the 0.8 mV share"),
    "INL_D": (None, "LSB", "largest of the 15 corners (mirror_inl_lsb)"),
    "A_k": ("first_gain", "", "stage 1 at tt and 27 C against its least gain; stage 2 sits at its threshold at VCM"),
    "v_1": ("noise_first_mv", "mV", "tt, 125 C; this share sets stage 1's load capacitor"),
    "v_Z": ("noise_zero_mv", "mV", "tt, 125 C; this share sets C_C1"),
    "a_2": (None, "", "least of the 15 corners; this share sets C_C2"),
    "tau_Z": (None, "ns", "largest of the 15 corners, stage 1"),
    "V_Z": (None, "mV", "largest of the 15 corners, at X1"),
    "C_NB": (None, "fF", "largest of the 15 corners"),
    "tau_NB": (None, "ns", "largest of the 15 corners"),
    "k_NB": None,
    "t_NB": (None, "ns", "largest of the 15 corners, from a 10 % error to 1.3 %"),
    "Q_NB": None,
    "t_slew": (None, "ns", "largest of the 15 corners"),
    "I_S": None,
    "t_drained": (None, "ns", "largest of the 15 corners, from VSS to 1.3 %"),
    "t_R": None,
    "sigma_R": None,
    "n_R": None,
    "sigma_T": None,
}
CORNER_TABLES = {"G": ("time_gain_ps_per_mv", min), "INL_D": ("mirror_inl_lsb", max), "a_2": ("second_share", min),
                 "tau_Z": ("zero_tau_ns", max), "V_Z": ("zero_left_mv", max), "C_NB": ("nb_c_ff", max),
                 "tau_NB": ("nb_tau_ns", max), "t_NB": ("nb_settle_ns", max), "t_slew": ("nb_slew_ns", max),
                 "t_drained": ("nb_drained_ns", max)}
GROUPS = (("Signal path", eq.EQUATIONS), ("Detector", detector.EQUATIONS), ("Switches", switches.EQUATIONS),
          ("Bias", bias.EQUATIONS))


def equation_lines(key, title, expression, predicted, nominal):
    lines = [f"**{title}** ({key})", "", ".. code-block:: text", ""]
    lines += [f"   {row}" for row in sp.pretty(sp.Eq(sp.Symbol(key), expression), use_unicode=True).splitlines()]
    lines.append("")
    if VALUES[key] is None:
        return lines
    field, unit, where = VALUES[key]
    if key in CORNER_TABLES:
        table, pick = CORNER_TABLES[key]
        values = predicted[table]
        corner = pick(values, key=values.get)
        lines.append(f"At tt and 27 C: {values['tt_room']:g} {unit}. Binding: {values[corner]:g} {unit} at {corner} "
                     f"({where}).")
    else:
        value = nominal[field]
        condition = "tt and 125 C" if key in ("v_samp", "v_reset", "v_1", "v_Z") else "tt and 27 C"
        if key in ("T_N", "T_P", "epsilon"):
            condition = "the binding corner"
        lines.append(f"At {condition}: {value:g} {unit}. Binding corner: {where}.".replace(" .", "."))
    return lines + [""]


def pretty(key, title, expression):
    lines = [f"**{title}** ({key})", "", ".. code-block:: text", ""]
    lines += [f"   {row}" for row in sp.pretty(sp.Eq(sp.Symbol(key), expression), use_unicode=True).splitlines()]
    return lines + [""]


def unit_of(key):
    return next((unit for ending, unit in UNITS if key.endswith(ending)), "")


def figure_rows(table, prefix=""):
    """(figure, value, unit) of every number of a predicted table, nested tables by their dotted name."""
    rows = []
    for key, value in table.items():
        if isinstance(value, dict):
            rows += figure_rows(value, f"{prefix}{key}.")
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            rows.append((f"{prefix}{key}", value, unit_of(key) or unit_of(prefix.rstrip("."))))
    return rows


def table_lines(head, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [head, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def size_rows(parts, kind):
    return [(f"{kind}.{name}", f"{part['width']:g}", f"{part['length']:g}", f"{part.get('fingers', '')}")
            for name, part in parts.items()]


def cdac_lines(design, predicted):
    figures = predicted
    unit = design["unit"]
    lines = ["CDAC unit", "---------", "",
             "The coarse CDAC is sized from the ``[cdac]`` table of the specification input and written to "
             "``designs/cdac.toml``. A side holds "
             f"{sum(design['units'].values())} cap_mim_m3_1 units, each its own instance: seven binary capacitors and a "
             "termination unit whose bottom plate stays at VCM. The first coarse decision switches nothing, and decision "
             "k moves the bottom plate of C_k from VCM to VREFP on one side and to VREFN on the other, so the references "
             f"of the input ({design['conditions']['vrefp']:g} V and {design['conditions']['vrefn']:g} V around "
             f"{design['conditions']['vcm']:g} V) give the 1.6 V differential full scale with C_1 half the array. The "
             "top plate's parasitics attenuate every step alike, so the references must span C_top / C_array times "
             f"0.8 V ({figures['reference_span_v']:g} V, V_span below), which the benches apply.", "",
             f"The unit is square and drawn {unit['width']:g} um a side ({unit['value_ff']:g} fF at the nominal cap "
             "corner). It is the nearest grid side to the aim in the middle of the interface range, raised to the least "
             "side that the kT/C and matching bounds allow, and C_top must then lie inside the range. The top plate is "
             "sampled by a bootstrapped NMOS whose gate rides on a MIM boost capacitor, because a transmission gate "
             "that tracks to 10 bits in 8 ns at ss and -40 C needed about 160 fingers of 5 um, more than a quarter of the top "
             "plate, and its charge pulled the plates 0.29 V down as it opened. ``tisko compare-blocks`` holds the "
             "top-plate capacitance, the sampled noise, the DNL's σ, the settling of the largest step, the tracking and "
             "the injection step against the benches of ``benches/cdac/``.", ""]
    for key, title, expression in cdac.EQUATIONS:
        lines += pretty(key, title, expression)
    lines += ["Predicted figures", "~~~~~~~~~~~~~~~~~", ""]
    lines += table_lines(("figure", "value", "unit"), [(name, f"{value:g}", unit) for name, value, unit in
                                                      figure_rows(figures)])
    lines += ["Sizes", "~~~~~", ""]
    lines += table_lines(("part", "W (um)", "L (um)", "fingers"),
                         [("unit", f"{unit['width']:g}", f"{unit['length']:g}", "")]
                         + size_rows(design["transistor"], "transistor"))
    return lines


def comparator_lines(design, predicted):
    pair = design["transistor"]["input"]
    budget = design["budget"]
    lines = ["StrongARM input pair", "--------------------", "",
             "The comparator is sized from the ``[comparator]`` table of the specification input and written to "
             "``designs/comparator.toml``. A coarse decision error may be the comparator's |mean| + 3σ, the CDAC's "
             f"settling error and the decision window, and the split of 12.75 mV is {budget['mean_mv']:g} mV of mean, "
             f"{budget['three_sigma_mv']:g} mV of 3σ, {budget['settling_mv']:g} mV of settling and "
             f"{budget['window_mv']:g} mV of window. The input pair is drawn {pair['fingers']} x "
             f"{pair['width']:g}/{pair['length']:g} um a side, and the tail and latch are the least energy per decision "
             "that decides a 1 mV input in time at ss and -40 C. ``tisko compare-blocks`` holds the offset σ, the "
             "decision time, the energy and the input capacitance against the benches of ``benches/comparator/``.", ""]
    for key, title, expression in strongarm.EQUATIONS:
        lines += pretty(key, title, expression)
    lines += ["Predicted figures", "~~~~~~~~~~~~~~~~~", ""]
    single = {name: table for name, table in predicted.items() if name != "decision_ns"}
    lines += table_lines(("figure", "value", "unit"), [(name, f"{value:g}", unit) for name, value, unit in
                                                      figure_rows(single)])
    lines += ["The decision time for a 1 mV input, from the clock's 50 % crossing to OUTP's:", ""]
    lines += table_lines(("corner", "decision (ns)"), [(corner, f"{value:g}")
                                                      for corner, value in predicted["decision_ns"].items()])
    lines += ["Sizes", "~~~~~", ""]
    lines += table_lines(("part", "W (um)", "L (um)", "fingers"), size_rows(design["transistor"], "transistor"))
    return lines


def text(design, predicted, command, blocks=None):
    nominal = predicted["nominal"]
    lines = ["Sizing of the VTC", "=================", "",
             f".. Generated by ``{command}`` from the design record and ``build/size/predicted.toml``; do not edit.", "",
             "``tisko size`` sizes the VTC from the specification input embedded in ``tisko/sizing/vtc.toml``: the "
             "signal path, both detector stages with their coupling capacitors, stage 1's load and the auto-zero "
             "switches, the reset gate of S with its RST buffers, and the steering pair (Switches below: the gate's "
             "finger count from its offset share and its time constants in RST at the slowest corner, the pair's "
             "width from its offset share). The logic, the output gates and the other input buffers keep the sizes "
             "of the input, and so do the RST delay inverters, whose length was set by the release study "
             "(``studies/zero_release.txt``). Every MIM side is snapped up to the 5 nm grid and every transistor to "
             "the grid and a table length, and the figures are looked up again at the drawn size. The record's V_PED "
             "is measured on the written record by one run of the mc bench without mismatch. The detector delays "
             "come from the stage model of ``tisko/sizing/stages.py`` (``doc/stage_delays.rst``) and NB's settling "
             "from ``tisko/sizing/bias.py``. ``tisko compare`` in ``make test`` holds the predicted time gain, "
             "supply current, offset and noise against ``signoff run signoff/vtc.toml``.", "",
             "Equations", "---------", ""]
    for group, equations in GROUPS:
        lines += [group, "~" * len(group), ""]
        for key, title, expression in equations:
            lines += equation_lines(key, title, expression, predicted, nominal)
    columns = (("corner", None), ("V_th1 (V)", "first_threshold_v"), ("V_th2 (V)", "second_threshold_v"),
               ("detector (ns)", "detector_delay_ns"), ("tau_Z (ns)", "zero_tau_ns"), ("C_NB (fF)", "nb_c_ff"),
               ("tau_NB (ns)", "nb_tau_ns"), ("t_NB (ns)", "nb_settle_ns"), ("t_drained (ns)", "nb_drained_ns"))
    lines += ["Per corner", "----------", "",
              "The stages' thresholds (the auto-zero stores VCM less V_th1 on C_C1), the detector delay from S through "
              "VCM to the output edge at zero residue, stage 1's auto-zero time constant, and NB's capacitance, time "
              "constant and settling to 1.3 % of I_D from a 10 % error and from VSS, which the power-down step takes "
              "as its inputs.", "", ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - " + columns[0][0]] + [f"     - {title}" for title, _ in columns[1:]]
    for corner in predicted["time_gain_ps_per_mv"]:
        lines += [f"   * - {corner}"] + [f"     - {predicted[table][corner]:g}" for _, table in columns[1:]]
    lines.append("")
    lines += ["Sizes", "-----", "", ".. list-table::", "   :header-rows: 1", "", "   * - part", "     - W (um)",
              "     - L (um)", "     - fingers or value"]
    for name in size.SIZED_CAPACITORS:
        part = design["capacitor"][name]
        lines += [f"   * - capacitor.{name}", f"     - {part['width']:g}", f"     - {part['length']:g}",
                  f"     - {part['value_ff']:g} fF"]
    for name in size.SIZED_TRANSISTORS:
        part = design["transistor"][name]
        lines += [f"   * - transistor.{name}", f"     - {part['width']:g}", f"     - {part['length']:g}",
                  f"     - {part['fingers']}"]
    lines += ["", f"The reference current is {design['budget']['discharge_current_ua']:g} uA. V_PED measured on the "
              f"record is {design['constant']['pedestal_residue_mv']:g} mV against {nominal['pedestal_residue_mv']:g} mV "
              "predicted, because the equation leaves out the sampling switch's injection step. The ramp equations leave "
              f"it out as well. At tt and 27 C it takes {nominal['lift_mv'] - nominal['lift_measured_mv']:.2f} mV off "
              f"the lift at S ({nominal['lift_measured_mv']:g} mV measured against {nominal['lift_mv']:g} mV).", ""]
    if blocks:
        lines += cdac_lines(*blocks["cdac"]) + comparator_lines(*blocks["comparator"])
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tisko.sizing.report")
    parser.add_argument("--predicted", default=str(size.PREDICTED))
    for block, path in BLOCK_RECORDS.items():
        parser.add_argument(f"--{block}-record", default=str(path))
        parser.add_argument(f"--{block}-predicted", default=str(size.BLOCKS[block][1]))
    parser.add_argument("--out", default="doc/sizing.rst")
    arguments = parser.parse_args(argv)
    try:
        predicted = tomllib.loads(Path(arguments.predicted).read_text())
        blocks = {"cdac": (cdac.load_record(arguments.cdac_record), cdac.load_predicted(arguments.cdac_predicted)),
                  "comparator": (strongarm.load_record(arguments.comparator_record),
                                 strongarm.load_predicted(arguments.comparator_predicted))}
        document = text(record.load(), predicted, "python -m tisko.sizing.report", blocks)
    except (OSError, tomllib.TOMLDecodeError, KeyError, record.RecordError, cdac.RecordError,
            strongarm.RecordError) as error:
        print(f"sizing report: {error!r}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(document)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
