"""Second calculations of the whole VTC's bench figures: the time gain from alpha, C_S and the mirror current,
and the supply current from the branch currents at the reset operating point."""
import os
import subprocess
import sys
from pathlib import Path

from tisko import pdk
from tisko.checks.spice import MeasureError, run, values

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ("vtc_cap", "vtc_source", "vtc")
STAGE_ONE = ("MI1PN0", "MI1PP0")


def includes(netlists):
    return [f".include {(Path(netlists) / f'{cell}.spice').resolve()}" for cell in CELLS]


def reset_deck(netlists, process, temp, ibias_ua, vdd=1.8, vcm=0.9):
    """The block held in reset with both top plates at VCM: supply currents, stage one's operating point."""
    gates = " + ".join(f"@m.xdut.x{name.lower()}.msky130_fd_pr__{kind}_01v8[{part}]"
                       for name, kind in zip(STAGE_ONE, ("nfet", "pfet")) for part in ("cgg", "cgso", "cgdo", "cgbo"))
    lines = ["* VTC held in reset", f".lib {pdk.model_library()} {process}", f".temp {temp:g}", *includes(netlists),
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0", f"vcm vcm 0 {vcm:g}", f"ibias 0 ibias {ibias_ua:g}u",
             f"vrst rst 0 {vdd:g}", "vsample sample 0 0", "vstart start 0 0",
             "xdut vcm vcm vcm ibias rst sample start outp outn vdd vss vtc",
             ".control", "set num_threads=1", "op",
             "let vdd_ua = -1e6 * i(vdd)", "let vcm_ua = -1e6 * i(vcm)", f"let input_ff = 1e15 * ({gates})",
             "let threshold = v(xdut.x1p)", "print vdd_ua vcm_ua input_ff threshold", ".endc", ".end", ""]
    return "\n".join(lines)


def reset_point(netlists, process, temp, ibias_ua):
    return values(run(reset_deck(netlists, process, temp, ibias_ua), "reset"), ("vdd_ua", "vcm_ua", "input_ff", "threshold"))


def series(first, second):
    return first * second / (first + second)


def hand_gain(record, point, cdac_pf=1.0):
    """G = alpha C_S / I_D in ps/mV, with C_S the capacitors on the P side's S and stage one's input through its
    coupling capacitor, and I_D half the current that the reset point dumps into VCM."""
    parts = record["capacitor"]
    detector = series(parts["coupling_first"]["value_ff"], point["input_ff"])
    node_ff = parts["sample"]["value_ff"] + parts["level_shift_p"]["value_ff"] + parts["pedestal"]["value_ff"] + detector
    alpha = cdac_pf * 1e3 / (cdac_pf * 1e3 + node_ff)
    current_ua = point["vcm_ua"] / 2
    if current_ua <= 0:
        raise MeasureError(f"the reset point dumps {point['vcm_ua']:g} uA into VCM; the mirror is off")
    return {"node_ff": node_ff, "alpha": alpha, "current_ua": current_ua,
            "time_gain_ps_per_mv": alpha * node_ff / current_ua}


def hand_current(point, ibias_ua):
    """Mean supply current in uA, IBIAS and the reset point's currents from VCM and VDD. S moves only about
    100 mV from VCM in a conversion, so the detector inverters never leave their high-current region and
    the reset point's VDD current stands for the whole period."""
    return ibias_ua + point["vcm_ua"] + point["vdd_ua"]


# the post scripts of signoff/vtc.toml, as arguments of `python -m tisko.conversions`
POST = {"ramp": ["ramp.txt"], "mc": ["--offset", "mc.txt"]}


def post_script(name, vdd):
    """A bench's post script, run on what the deck wrote in its folder."""
    def read(folder):
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=f"{vdd:g}")
        post = subprocess.run([sys.executable, "-m", "tisko.conversions", *POST[name]], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        if post.returncode != 0:
            raise MeasureError(f"the {name} post script failed: {post.stderr.strip()[-300:]}")
        return post.stdout
    return read


def bench_text(name):
    """The lines of a bench deck of benches/ and the index of its .control line."""
    path = ROOT / "benches" / f"{name}.sp"
    if not path.is_file():
        raise MeasureError(f"there is no bench {path}")
    text = path.read_text().splitlines()
    if ".control" not in text:
        raise MeasureError(f"{path} has no .control block")
    return text, text.index(".control")


def assemble(name, head, params=None, lines=None, control=None):
    """A bench deck with head (models, corner, netlists) after its title, extra lines and .param lines before its
    .control block, which control lines replace if given."""
    text, start = bench_text(name)
    extra = [f".param {key}={value}" for key, value in (params or {}).items()]
    ending = text[start:] if control is None else [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join([text[0], *head, *text[1:start], *(lines or []), *extra, *ending]) + "\n"


def bench_deck(name, netlists, process, temp, vdd=1.8, params=None, seed=None, control=None, lines=None):
    """A bench deck of benches/ as sign-off would run it: the kit at one corner, the netlists included, the given
    parameters set after the deck's own and any extra lines before them. A seed draws one mismatch sample, as
    sign-off's samples do (the corner's _mm section with that seed). Control lines, if given, replace the deck's
    own .control block."""
    bench_text(name)
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise MeasureError(f"a mismatch seed is a whole number from 1 (ngspice takes 0 as no seed), not {seed!r}")
    models = [f".lib {pdk.model_library()} {process}"] if seed is None else \
        [f".lib {pdk.model_library()} {process}_mm", f".option seed={seed}"]
    head = [*models, f".param vdd={vdd:g}", f".temp {temp:g}", *includes(netlists)]
    return assemble(name, head, params, lines, control)


def bench(name, netlists, process, temp, vdd=1.8, params=None, seed=None):
    """A bench of benches/ run as sign-off would; returns ngspice's output and that of the bench's post script."""
    deck = bench_deck(name, netlists, process, temp, vdd, params, seed)
    return run(deck, name, post_script(name, vdd) if name in POST else None)
