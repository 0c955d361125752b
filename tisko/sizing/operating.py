"""Operating point of the VTC's parts from the device tables: each part's figures at one corner, the self-biased
point of an auto-zeroed inverter and the discharge mirror."""
import math

from scipy.optimize import brentq

from tisko.tables import FOLDER, TableError, grid, lookup

PROCESS, TEMP = "tt", 27
# cap_mim_m3_1 in the kit: its mismatch scales with the drawn W and L, each grown by sw_cap_mim_dw
MIM_GROWTH_UM = 0.15

# solved points by kind, tables, corner, arguments and the sizes of the parts involved
SOLVED = {}


class PredictionError(ValueError):
    pass


def number(source, key, where):
    value = source.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PredictionError(f"{where} {key} must be a positive number, not {value!r}")
    return float(value)


def rss(*terms):
    return math.sqrt(sum(term * term for term in terms))


class Devices:
    """Figures and mismatch of the record's parts from the device tables at one corner (tt and 27 C unless
    given). A part whose L or finger width is not a table point is looked up at the nearest one (by ratio), its
    current and capacitances scaled by the width; biases outside the sweep are held at its edge. Each
    substitution is listed in notes."""

    def __init__(self, design, folder=FOLDER, process=PROCESS, temp=TEMP):
        self.process, self.temp = process, temp
        self.parts = design.get("transistor", {})
        self.capacitors = design.get("capacitor", {})
        self.folder = folder
        self.notes = {}
        try:
            _, rows, self.mim_single, _ = lookup.mismatch(folder)
        except TableError as error:
            raise PredictionError(f"mismatch table: {error}") from None
        if not (isinstance(self.mim_single, float) and math.isfinite(self.mim_single) and self.mim_single > 0):
            raise PredictionError(f"mismatch table: the MIM coefficient is {self.mim_single}, not a positive number")
        for row in rows:
            if not all(math.isfinite(row[key]) for key in ("length", "width", "a_vt", "a_beta")) or row["a_vt"] <= 0 \
                    or row["a_beta"] < 0 or row["length"] <= 0 or row["width"] <= 0:
                raise PredictionError(f"mismatch table: the row of {row['device']} at L {row['length']} W {row['width']} "
                                      f"holds A_VT {row['a_vt']} and A_beta {row['a_beta']}")
        self.rows = rows

    # the record's numbers were checked by record.load
    def part(self, name, fingers=None):
        part = self.parts.get(name)
        if not isinstance(part, dict):
            raise PredictionError(f"the design record has no [transistor.{name}]")
        return {**part, "fingers": part["fingers"] if fingers is None else fingers}

    def capacitor(self, name):
        part = self.capacitors.get(name)
        if not isinstance(part, dict):
            raise PredictionError(f"the design record has no [capacitor.{name}]")
        return part

    def area(self, name):
        part = self.capacitor(name)
        return (part["width"] + MIM_GROWTH_UM) * (part["length"] + MIM_GROWTH_UM)

    def value(self, name):
        """Capacitance in fF, as the record states it (tests/test_capacitance.py holds it against ngspice)."""
        return self.capacitor(name)["value_ff"]

    def mim(self, name):
        """sigma(dC/C) of one capacitor, as a fraction."""
        return self.mim_single / 100 / math.sqrt(self.area(name))

    def sigmas(self, device, name, fingers=None):
        """sigma of V_T (mV) and of beta (fraction) of all the part's fingers together as one device, from the
        mismatch row nearest its L and finger width."""
        part = self.part(name, fingers)
        try:
            row = lookup.mismatch_row(self.rows, device, part["length"], part["width"])
        except TableError as error:
            raise PredictionError(f"mismatch table: {error}") from None
        changed = [f"{label} {row[key]:g} um for {label} {part[key]:g} um"
                   for key, label in (("length", "L"), ("width", "W")) if abs(row[key] - part[key]) > 1e-9]
        if changed:
            self.notes[f"mismatch of {name}"] = f"A_VT and A_beta of {device} at {' and '.join(changed)}"
        area = part["width"] * part["length"] * part["fingers"]
        return row["a_vt"] / math.sqrt(2 * area), row["a_beta"] / 100 / math.sqrt(2 * area)

    def bias(self, device, name, vgs, vds, vsb):
        """The bias held inside the sweep of the tables."""
        data = lookup.table(device, self.process, self.folder)
        found = []
        for value, axis in ((vgs, "vgs"), (vds, "vds"), (vsb, "vsb")):
            low, high = data.bias_range(axis)
            if value < low or value > high:
                held = min(max(value, low), high)
                self.notes[f"{axis} of {name}"] = (f"{axis.upper()} {value:.3f} V of {name} held at {held:g} V, "
                                                   "the edge of the sweep")
                value = held
            found.append(value)
        return found

    def drawn(self, name, fingers=None):
        """The part and the table L and finger width it is looked up at."""
        part = self.part(name, fingers)
        length = lookup.nearest_length(part["length"])
        width = lookup.nearest_length(part["width"], grid.WIDTHS)
        if abs(length - part["length"]) > 1e-9 or abs(width - part["width"]) > 1e-9:
            self.notes[f"size of {name}"] = (f"{name} ({part['width']:g}/{part['length']:g} um) looked up at "
                                             f"{width:g}/{length:g} um and scaled by the width")
        return part, length, width

    def figures(self, device, name, vgs, vds, vsb, fingers=None):
        """lookup.lookup() of the part at a bias given in magnitudes, for all its fingers."""
        part, length, width = self.drawn(name, fingers)
        vgs, vds, vsb = self.bias(device, name, vgs, vds, vsb)
        try:
            found = lookup.lookup(device, self.process, self.temp, length, width, 1, vgs=vgs, vds=vds, vsb=vsb,
                                  folder=self.folder)
        except TableError as error:
            raise PredictionError(f"{name}: {error}") from None
        scale = part["width"] / width * part["fingers"]
        return {key: value * scale if key in lookup.SCALED else value for key, value in found.items()}

    def figure(self, device, name, quantity, vgs, vds, vsb, fingers=None):
        """figures()[quantity] of a stored figure, which is then the only one interpolated."""
        part, length, width = self.drawn(name, fingers)
        vgs, vds, vsb = self.bias(device, name, vgs, vds, vsb)
        try:
            found = lookup.figure(device, self.process, self.temp, length, width, quantity, vgs=vgs, vds=vds, vsb=vsb,
                                  folder=self.folder)
        except TableError as error:
            raise PredictionError(f"{name}: {error}") from None
        return found * (part["width"] / width * part["fingers"]) if quantity in lookup.SCALED else found

    def current(self, device, name, vgs, vds, vsb):
        return self.figure(device, name, "id", vgs, vds, vsb)

    def channel(self, device, name, vgs, vsb, fingers=None):
        """Capacitance (fF) by which the channel charge of a switch changes with its V_T: C_gs + C_gd on, less
        their overlap and fringe part, which is what is left with the gate off."""
        vds = float(lookup.table(device, self.process, self.folder).axes["vds"][1])
        on, off = (self.figures(device, name, gate, vds, vsb, fingers) for gate in (vgs, 0.0))
        return (on["cgs"] + on["cgd"] - off["cgs"] - off["cgd"]) * 1e15

    def solve(self, function, low, high, what):
        if function(low) * function(high) > 0:
            raise PredictionError(f"no {what} between {low:g} and {high:g} V in the tables")
        return brentq(function, low, high, xtol=1e-6)

    def tables(self):
        """The device tables of this corner's process, which stand for their folder and build in a key."""
        try:
            return tuple(lookup.table(device, self.process, self.folder) for device in grid.DEVICES)
        except TableError as error:
            raise PredictionError(f"tables: {error}") from None

    def remembered(self, kind, names, arguments, solve):
        """solve() once for each corner, set of arguments and sizes of the named parts. The sizing asks for the
        same points many times over, so a point is kept with the notes it left and both are handed out again."""
        sizes = tuple(tuple(sorted(self.part(name).items())) for name in names)
        key = (kind, self.tables(), self.temp, arguments, sizes)
        if key not in SOLVED:
            kept, self.notes = self.notes, {}
            try:
                found = solve()
            finally:
                notes, self.notes = self.notes, kept
                kept.update(notes)
            SOLVED[key] = found, notes
        found, notes = SOLVED[key]
        self.notes.update(notes)
        return found

    def inverter(self, n_name, p_name, vdd):
        """Self-biased point of an auto-zeroed inverter: input and output at the V where both currents are equal."""
        return dict(self.remembered("inverter", (n_name, p_name), (n_name, p_name, vdd),
                                    lambda: self.solve_inverter(n_name, p_name, vdd)))

    def solve_inverter(self, n_name, p_name, vdd):
        def balance(voltage):
            return (self.current("nfet_01v8", n_name, voltage, voltage, 0.0)
                    - self.current("pfet_01v8", p_name, vdd - voltage, vdd - voltage, 0.0))
        voltage = self.solve(balance, 0.3, vdd - 0.3, f"threshold of the {n_name} and {p_name} inverter")
        n, p = ({quantity: self.figure(device, name, quantity, vgs, vgs, 0.0) for quantity in ("id", "gm", "gds")}
                for device, name, vgs in (("nfet_01v8", n_name, voltage), ("pfet_01v8", p_name, vdd - voltage)))
        exponents = []
        for device, name, vgs in (("nfet_01v8", n_name, voltage), ("pfet_01v8", p_name, vdd - voltage)):
            up, down = ({quantity: self.figure(device, name, quantity, vgs + step, vgs, 0.0) for quantity in ("id", "gm")}
                        for step in (0.01, -0.01))
            exponents.append(math.log(up["gm"] / down["gm"]) / math.log(up["id"] / down["id"]))
        return {"threshold": voltage, "current": n["id"], "gm_n": n["gm"], "gm_p": p["gm"],
                "gain": (n["gm"] + p["gm"]) / (n["gds"] + p["gds"]),
                "exponent": (n["gm"] * exponents[0] + p["gm"] * exponents[1]) / (n["gm"] + p["gm"])}


def mirror_point(parts, vdd, vcm, reference_ua):
    """Gate of M_B at the reference current, the drain that the steering switch leaves the output, the output's
    current and its small-signal figures."""
    return dict(parts.remembered("mirror", ("reference", "discharge", "steer"), (vdd, vcm, reference_ua),
                                 lambda: solve_mirror(parts, vdd, vcm, reference_ua)))


def solve_mirror(parts, vdd, vcm, reference_ua):
    gate = parts.solve(lambda vgs: parts.current("nfet_01v8", "reference", vgs, vgs, 0.0) * 1e6 - reference_ua,
                       0.3, 1.3, "gate voltage of M_B")
    output_ua = reference_ua

    # the output current sets the drop of the steering switch, which sets the output current, twice is plenty
    for _ in range(3):
        drain = parts.solve(lambda drop: parts.current("nfet_01v8", "steer", vdd - drop, vcm - drop, drop) * 1e6
                            - output_ua, 0.3, vcm - 0.002, "drain voltage of the discharge source")
        output = parts.figures("nfet_01v8", "discharge", gate, drain, 0.0)
        output_ua = output["id"] * 1e6
    reference = parts.figures("nfet_01v8", "reference", gate, gate, 0.0)
    steer = parts.figures("nfet_01v8", "steer", vdd - drain, vcm - drain, drain)
    return {"gate": gate, "drain": drain, "current_ua": output_ua, "output": output, "reference": reference,
            "steer": steer}
