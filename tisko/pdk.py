"""sky130 layers, drawing rules and model paths used by the generators."""
import os
from pathlib import Path


class KitError(RuntimeError):
    pass


# GDS layer and datatype (sky130A.lyp in the kit's KLayout tech folder)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
}

LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

METALS = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

GRID = 0.005

# Rule values in um, each with its name in Magic's sky130A.tech (style drc,
# variant full) or in KLayout's sky130A.lydrc and sky130A_mr.drc
RULES = {
    # diffusion and tap
    "diff_width": 0.15,  # diff/tap.1
    "diff_space": 0.27,  # diff/tap.3
    "tap_width": 0.15,  # diff/tap.1
    # poly
    "poly_width": 0.15,  # poly.1a
    "poly_space": 0.21,  # poly.2
    "poly_diff_space": 0.075,  # poly.4
    "poly_tap_space": 0.055,  # poly.5
    "diff_past_gate": 0.25,  # poly.7
    "poly_past_diff": 0.13,  # poly.8
    "nfet_width_min": 0.42,  # smallest W of the nfet_01v8 and pfet_01v8 model bins
    # local interconnect contact
    "licon_size": 0.17,  # licon.1
    "licon_space": 0.17,  # licon.2
    "licon_gate_space": 0.055,  # licon.11
    "diff_around_licon": 0.04,  # licon.5a
    "diff_around_licon_end": 0.06,  # licon.5c
    "tap_around_licon_end": 0.12,  # licon.7
    "poly_around_licon": 0.05,  # licon.8
    "poly_around_licon_end": 0.08,  # licon.8a
    "polycon_diff_space": 0.19,  # licon.14
    "npc_around_licon": 0.1,  # licon.15 (sky130A.lydrc)
    "li_width": 0.17,  # li.1
    "li_space": 0.17,  # li.3
    "li_around_licon_end": 0.08,  # li.5
    "li_area": 0.0561,  # li.6
    # first metal
    "mcon_size": 0.17,  # ct.1
    "mcon_space": 0.19,  # ct.2
    "met1_width": 0.14,  # m1.1
    "met1_space": 0.14,  # m1.2
    "met1_around_mcon": 0.03,  # m1.4
    "met1_around_mcon_end": 0.06,  # m1.5
    "met1_area": 0.083,  # m1.6
    # upper metals and vias (sky130A_mr.drc)
    "via_size": 0.15,  # via.1a
    "via_space": 0.17,  # via.2
    "met1_around_via": 0.055,  # via.4a
    "met1_around_via_end": 0.085,  # via.5a
    "met2_width": 0.14,  # m2.1
    "met2_space": 0.14,  # m2.2
    "met2_around_via": 0.055,  # m2.4
    "met2_around_via_end": 0.085,  # m2.5
    "met2_area": 0.0676,  # m2.6
    "via2_size": 0.2,  # via2.1a
    "via2_space": 0.2,  # via2.2
    "met2_around_via2": 0.04,  # via2.4
    "met2_around_via2_end": 0.085,  # via2.5 (taken on met2 as well)
    "met3_width": 0.3,  # m3.1
    "met3_space": 0.3,  # m3.2
    "met3_around_via2": 0.065,  # m3.4
    "met3_area": 0.24,  # m3.6
    "via3_size": 0.2,  # via3.1
    "via3_space": 0.2,  # via3.2
    "met3_around_via3": 0.06,  # via3.4
    "met3_around_via3_end": 0.09,  # via3.5
    "met4_width": 0.3,  # m4.1
    "met4_space": 0.3,  # m4.2
    "met4_around_via3": 0.065,  # m4.3
    "met4_area": 0.24,  # m4.4a
    # MIM capacitor
    "capm_width": 1.0,  # capm.1
    "capm_space": 0.84,  # capm.2a
    "met3_around_capm": 0.14,  # capm.3
    "capm_around_via3": 0.14,  # capm.4 (sky130A_mr.drc)
    "capm_other_met3_space": 1.34,  # capm.11
    "bottom_plate_space": 1.2,  # capm.2b (sky130A_mr.drc)
    # implants and well
    "implant_width": 0.38,  # nsdm.1, psdm.1 (sky130A.lydrc)
    "implant_around_diff": 0.125,  # nsd.5a, psd.5a
    "nwell_width": 0.84,  # nwell.1
    "nwell_space": 1.27,  # nwell.2a
    "nwell_around_pdiff": 0.18,  # diff/tap.8
    "nwell_around_ntap": 0.18,  # diff/tap.10
    "nwell_ndiff_space": 0.34,  # diff/tap.9
    "tap_area": 0.07011,  # nsd.10b, psd.10b
    "latchup_distance": 15.0,  # LU.2, from an N diffusion to its nearest P tap
}


def snap(value):
    """Nearest grid point, in um."""
    return round(round(value / GRID) * GRID, 4)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    kit = Path(root) / os.environ.get("PDK", "sky130A")
    if not kit.is_dir():
        raise KitError(f"no kit at {kit}; PDK_ROOT and PDK must name an installed sky130A")
    return kit


def model_library():
    library = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"the kit has no model library at {library}")
    return library


def spice_init():
    """The kit's ngspice start-up lines (HSPICE compatibility, no model check). Mismatch samples depend on
    them: with the same seed, a deck draws other samples without them."""
    path = pdk_root() / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise KitError(f"the kit has no ngspice start-up file at {path}")
    return path.read_text()
