import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kutsizer.circuit import POLARITY
from kutsizer.kit import KitError, known_kits, load_kit

DESIGN_FILE = Path("design") / "channel.toml"

# sanity range of a gm/ID that the design file chooses, not the span of the tables, which the lookups check
GM_ID_LEAST = 4.0
GM_ID_GREATEST = 26.0


class Refused(Exception):
    """a value that its rule refuses, with the phrase that says why"""


@dataclass(frozen=True)
class Bound:
    word: str
    value: object
    reason: str = ""

    def resolve(self, kit, section):
        """(number, reason), from a bound that may depend on the kit or on the section"""
        if callable(self.value):
            return self.value(kit, section)
        return float(self.value), self.reason

    def holds(self, number, limit):
        return {"above": number > limit, "at least": number >= limit, "at most": number <= limit,
                "below": number < limit}[self.word]


def above(value, reason=""):
    return Bound("above", value, reason)


def at_least(value, reason=""):
    return Bound("at least", value, reason)


def at_most(value, reason=""):
    return Bound("at most", value, reason)


def below(value, reason=""):
    return Bound("below", value, reason)


@dataclass(frozen=True)
class Rule:
    kind: str
    bounds: tuple = ()
    choices: object = None
    item: object = None
    size: int = None


def number(*bounds):
    return Rule("number", bounds)


def whole(*bounds):
    return Rule("whole", bounds)


def text(choices=None):
    return Rule("text", choices=choices)


def flag():
    return Rule("flag")


def grid(item, size=None):
    return Rule("grid", item=item, size=size)


def phrase(bound, kit, section):
    limit, reason = bound.resolve(kit, section)
    return f"must be {bound.word} {limit:g}" + (f" ({reason})" if reason else "")


def check_value(rule, value, kit, section):
    """the value in its plain Python type, or Refused"""
    if rule.kind in ("number", "whole"):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise Refused("must be a number")
        if rule.kind == "whole" and not isinstance(value, int):
            raise Refused("must be a whole number")
        if not math.isfinite(value):
            raise Refused("must be a finite number")
        for bound in rule.bounds:
            if not bound.holds(value, bound.resolve(kit, section)[0]):
                raise Refused(phrase(bound, kit, section))
        return value if rule.kind == "whole" else float(value)

    if rule.kind == "text":
        if not isinstance(value, str) or not value.strip():
            raise Refused("must be a text that is not empty")
        choices = rule.choices(kit, section) if callable(rule.choices) else rule.choices
        if choices is not None and value not in choices:
            raise Refused(f"must be one of {', '.join(choices)}")
        return value

    if rule.kind == "flag":
        if not isinstance(value, bool):
            raise Refused("must be true or false")
        return value

    if rule.kind == "grid":
        if not isinstance(value, list) or not value:
            raise Refused("must be a list of numbers that is not empty")
        if rule.size is not None and len(value) != rule.size:
            raise Refused(f"must hold exactly {rule.size} numbers")
        items = []
        for index, item in enumerate(value):
            try:
                items.append(check_value(rule.item, item, kit, section))
            except Refused as refused:
                raise Refused(f"item {index + 1} ({shown_value(item)}) {refused}") from None

        # the cascode search takes the first length that holds, so the shortest comes first, and a
        # repeated value is a slip
        for index, (low, high) in enumerate(zip(items, items[1:])):
            if not high > low:
                raise Refused(f"must rise, but item {index + 2} ({high:g}) is not above item {index + 1} ({low:g})")
        return items

    raise KitError(f"no check of kind {rule.kind}")


# bounds from the kit

def table_length(end, kind=None, key="pair_kind"):
    """the shortest or longest table length of a device kind, or of the kind that the section's key names"""
    def bound(kit, section):
        chosen = kind or section[key]
        lengths = [float(length) for length in kit.device(chosen)["lengths"]]
        limit = min(lengths) if end == "shortest" else max(lengths)
        return limit, f"the {end} {chosen} length of the {kit.name} tables"
    return bound


def length(kind=None, key="pair_kind"):
    return number(at_least(table_length("shortest", kind, key)), at_most(table_length("longest", kind, key)))


def least_table_vds(kit, section):
    return min(float(vds) for vds in kit.spice("table_vds")), f"the least drain voltage of the {kit.name} tables"


def supply(kit, section):
    return float(kit["vdd"]), f"the {kit.name} supply"


def pmos_kinds(kit, section):
    return tuple(kind for kind, polarity in POLARITY.items() if polarity == "pmos" and kind in kit.get("devices", {}))


GM_ID = number(at_least(GM_ID_LEAST, "a sanity range for a bias choice, from strong inversion on"),
               at_most(GM_ID_GREATEST, "a sanity range for a bias choice, under the weak-inversion ceiling "
                                       "1/(n kT/q) of about 30 at 27 C"))
DETECTORS = "the detector range that the tool sizes"
SPECIFIED_CHARGE = "the largest charge that the specification names, at its dead-time row"
SUPPLY_ROW = "the supply_current row allows 2 mA for the whole channel"
TWO_PULSE = "the 10 ns of the two-pulse row"
SHARE = "a share"

# type and range of every key, by section
DESIGN_KEYS = {
    "detector": {
        "capacitance_pf": number(at_least(1.0, DETECTORS), at_most(15.0, DETECTORS)),
        "leakage_na": number(at_least(0.0), at_most(100.0, "a hundred times the 1 nA of the detector, past "
                                                          "which a slip of units is likelier")),
        "rise_ns": number(at_least(0.01, "the noise bench writes the hit's corners to 0.1 ps"),
                          at_most(10.0, "a hit must end well inside the 14.3 ns period of the 70 MHz rate")),
        "fall_ns": number(at_least(0.01, "the noise bench writes the hit's corners to 0.1 ps"),
                          at_most(10.0, "a hit must end well inside the 14.3 ns period of the 70 MHz rate")),
        "hit_fc": number(above(0.0), at_most(150.0, SPECIFIED_CHARGE)),
        "pair_fc": number(above(0.0), at_most(150.0, SPECIFIED_CHARGE)),
        "max_fc": number(above(0.0), at_most(150.0, SPECIFIED_CHARGE)),
    },
    "csa": {
        "input_current_ma": number(above(0.0), at_most(2.0, SUPPLY_ROW)),
        "input_gm_id": GM_ID,
        "input_length": length("nmos"),
        "cascode_share": number(above(0.0, "the cascode branch needs current"),
                                below(1.0, "the input branch needs current")),
        "source_gm_id": GM_ID,
        "source_length": length("pmos"),
        "nmos_cascode_gm_id": GM_ID,
        "nmos_cascode_length": length("nmos"),
        "pmos_cascode_gm_id": GM_ID,
        "pmos_cascode_length": length("pmos"),
        "input_vds": number(at_least(least_table_vds), below(supply)),
        "fall_ns": number(above(0.0), at_most(100.0, "4 fC hits at 70 MHz hold the output up by 0.28 uA times rf, "
                                                     "about 50 mV at 100 ns with a 0.5 pF cf")),
        "swing_margin": number(above(0.0), at_most(1.0, "a share of the worst swing")),
        "reset_ns": number(above(0.0), at_most(10.0, TWO_PULSE)),
        "reset_settle": number(at_least(1.0, "one time constant of the switch and cf"),
                               at_most(15.0, "after 15 time constants less than an electron of 120 fC is left")),
    },
    "noise": {
        "snr_spec": number(at_least(1.0, "under 1 the 4 fC peak lies inside the noise")),
        "design_margin": number(at_least(0.0), at_most(1.0, "a share of snr_spec")),
        "ibias_ua": number(above(0.0), at_most(2000.0, "the reference counts toward the 2 mA of the supply_current "
                                                       "row")),
        "ratio_denominator_max": whole(at_least(1), at_most(4, "the bias block mirrors ratios of ibias up to "
                                                              "quarters")),
        "shaper_gain": number(above(0.0)),
        "shaper_noise_nv": number(at_least(0.0)),
        "shaper_input_ff": number(at_least(0.0)),
        "wiring_ff": number(at_least(0.0)),
        "charge_loss_max": number(above(0.0), below(1.0, SHARE)),
        "peaking_max_ns": number(above(0.0), at_most(10.0, TWO_PULSE)),
        "shaper_share_max": number(above(0.0), below(1.0, SHARE)),
        "input_currents_ma": grid(number(above(0.0), at_most(2.0, SUPPLY_ROW))),
        "input_gm_ids": grid(GM_ID),
        "input_lengths": grid(length("nmos")),
        "nmos_cascode_lengths": grid(length("nmos")),
        "pmos_cascode_lengths": grid(length("pmos")),
        "cf_scales": grid(number(at_least(1.0, "under 1 the largest charge overruns the csa swing"))),
        "tau_s_ns": grid(number(above(0.0), at_most(10.0, TWO_PULSE))),
    },
    "shaper": {
        "gain": number(above(0.0)),
        "gain_range": grid(number(above(0.0)), size=2),
        "tau_ns": number(above(0.0), at_most(10.0, TWO_PULSE)),
        "vref": number(above(0.0), below(supply)),
        "pair_kind": text(pmos_kinds),
        "pair_length": length(),
        "pair_gm_id": GM_ID,
        "tail_unit_ua": number(above(0.0)),
        "tail_units": whole(at_least(1)),
        "tail_length": length("pmos"),
        "mirror_length": length("nmos"),
        "mirror_gm_id": GM_ID,
        "holder_kind": text(pmos_kinds),
        "holder_length": length(key="holder_kind"),
        "holder_stack": whole(at_least(1), at_most(2, "one diode or a diode with a cascoded output")),
        "holder_fingers": whole(at_least(1)),
        "holder_mirror_fingers": whole(at_least(1)),
        "holder_tail_fingers": whole(at_least(1)),
        "holder_unit_ua": number(above(0.0)),
        "holder_loop_khz": number(above(0.0), at_most(2000.0, "the loop must lie far below the shaped pulse")),
        "coupling_ratio": number(at_least(2.0, "cc must carry most of the signal onto the pair's gate")),
        "coupling_khz": number(above(0.0), at_most(2000.0, "the coupling corner must lie far below the shaped "
                                                          "pulse")),
    },
    "review": {key: text() for key in ("rate_start", "efficiency_edges", "pair_edges", "counter_read",
                                       "sg13g2_isolation", "split_supplies")},
    "bias": {
        "ibias_ua": number(above(0.0), at_most(2000.0, "the reference counts toward the 2 mA of the supply_current "
                                                       "row")),
        "mirror_length": length("nmos"),
        "vbp_units": whole(at_least(1)),
        "vcp_units": whole(at_least(1)),
        "vcn_units": whole(at_least(1)),
        "vcp": text(("tie", "drop")),
        "cascode": flag(),
        "filter_kohm": number(above(0.0)),
        "filter_pf": number(above(0.0)),
    },
}

# (section, key, relation, other section, other key, reason)
RELATIONS = [
    ("detector", "hit_fc", "at most", "detector", "max_fc", "cf holds max_fc within the csa swing"),
    ("detector", "pair_fc", "at most", "detector", "max_fc", "cf holds max_fc within the csa swing"),
    ("noise", "ibias_ua", "equal to", "bias", "ibias_ua", "the csa sources are whole ratios of the bias reference"),
    ("shaper", "gain", "within", "shaper", "gain_range", "the shaper is sized to its gain range"),
]


def shown_value(value):
    """a value as the design file writes it"""
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    return json.dumps(value, default=str)


def shown_path(file):
    try:
        return str(Path(file).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(file)


def check_layout(shown, sections, prefix=""):
    """every section and key known and every section a table, and nothing missing from the common ones"""
    for section, values in sections.items():
        name = prefix + section
        if section not in DESIGN_KEYS:
            raise KitError(f"{shown}: unknown section [{name}] (known sections are "
                           f"{', '.join(DESIGN_KEYS)})")
        if not isinstance(values, dict):
            raise KitError(f"{shown}: [{name}] must be a table of keys")
        for key in values:
            if key not in DESIGN_KEYS[section]:
                raise KitError(f"{shown}: [{name}] has an unknown key {key}")
    if not prefix:
        for section, keys in DESIGN_KEYS.items():
            if section not in sections:
                raise KitError(f"{shown} has no [{section}] section")
            for key in keys:
                if key not in sections[section]:
                    raise KitError(f"{shown}: [{section}] gives no {key}")


def checked_design(kit, shown, common, own):
    """the design of one kit, with its own values over the common ones, every value checked"""
    design = {}
    for section, rules in DESIGN_KEYS.items():
        values = {**common[section], **own.get(section, {})}
        design[section] = {}
        for key, rule in rules.items():
            where = f"kits.{kit.name}.{section}" if key in own.get(section, {}) else section
            try:
                design[section][key] = check_value(rule, values[key], kit, values)
            except Refused as refused:
                raise KitError(f"{shown}: [{where}] {key} = {shown_value(values[key])} {refused}") from None

    for section, key, relation, other_section, other_key, reason in RELATIONS:
        value, other = design[section][key], design[other_section][other_key]
        held = {"at most": lambda: value <= other, "equal to": lambda: value == other,
                "within": lambda: other[0] <= value <= other[-1]}[relation]()
        if not held:
            where = f"kits.{kit.name}.{section}" if key in own.get(section, {}) else section
            raise KitError(f"{shown}: [{where}] {key} = {shown_value(value)} must be {relation} [{other_section}] "
                           f"{other_key} = {shown_value(other)} ({reason})")
    return design


def read_design(kit, file=None):
    """the design choices of the kit, its own values from [kits.NAME] over the common ones

    The overrides of every kit that the file names are checked too, so that a slip in one kit's values
    stops the other kit's steps as well.
    """
    file = Path(file) if file else kit.root / DESIGN_FILE
    shown = shown_path(file)
    if not file.is_file():
        raise KitError(f"design file {shown} is missing")
    try:
        with open(file, "rb") as handle:
            common = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"design file {shown} is not valid TOML: {error}") from None

    overrides = common.pop("kits", {})
    if not isinstance(overrides, dict):
        raise KitError(f"{shown}: [kits] must be a table of kits")
    check_layout(shown, common)
    for name, sections in overrides.items():
        if name not in known_kits():
            raise KitError(f"{shown}: [kits.{name}] names no kit (known kits are {', '.join(known_kits())})")
        if not isinstance(sections, dict):
            raise KitError(f"{shown}: [kits.{name}] must be a table of sections")
        check_layout(shown, sections, f"kits.{name}.")

    design = checked_design(kit, shown, common, overrides.get(kit.name, {}))
    for name in sorted(set(overrides) - {kit.name}):
        checked_design(load_kit(name, root=kit.root), shown, common, overrides[name])
    return design


def first_change(made, now):
    """(section, key, made value, present value) of the first key where two designs differ, or None;
    a value that one of them lacks is None"""
    for section in list(now) + [name for name in made if name not in now]:
        before, after = made.get(section, {}), now.get(section, {})
        for key in list(after) + [name for name in before if name not in after]:
            if before.get(key) != after.get(key):
                return section, key, before.get(key), after.get(key)
    return None
