import tomllib
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
RULES_FILE = ROOT / "tech" / "rules.toml"
TEMPLATE_FILE = ROOT / "tech" / "template.toml"
EPSILON = 1e-6


class TemplateError(Exception):
    pass


def load_rules(path):
    try:
        return tomllib.loads(Path(path).read_text())["rules"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise TemplateError(f"cannot read rule table {path}: {error}")


def load_template(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TemplateError(f"cannot read template {path}: {error}")
    return SimpleNamespace(**{key: SimpleNamespace(**value) for key, value in data.items()})


class Rules:
    def __init__(self, table):
        self.table = table

    def __getitem__(self, name):
        if name not in self.table:
            raise TemplateError(f"rule {name} is not in tech/rules.toml")
        return float(self.table[name])


# TEMPLATE AGAINST RULES
# Each entry: template key, relation, bound computed from rules, rule names.
def template_checks(t, r):
    half = t.ring.activ_width / 2
    edge = t.well.edge_y
    return [
        ("ring.activ_width", ">=", r["Cnt.a"] + 2 * r["Cnt.c"], "Cnt.a, Cnt.c"),
        ("ring.activ_width", ">=", r["Act.a"], "Act.a"),
        ("ring.cont_pitch", ">=", r["Cnt.a"] + r["Cnt.b"], "Cnt.a, Cnt.b"),
        ("ring.strap_width", ">=", r["M1.a"], "M1.a"),
        ("ring.strap_width", ">=", r["Cnt.a"], "Cnt.a, M1.c"),
        ("ring.ptap_top", "<=", edge - r["NW.f"], "NW.f"),
        ("ring.ptap_top", "<=", t.psd.pmos_bottom - r["pSD.b"] - r["pSD.c1"], "pSD.b, pSD.c1"),
        ("ring.ntap_bottom", ">=", edge + r["NW.e"], "NW.e"),
        ("ring.opening", "==", t.ring.ntap_bottom - t.ring.ptap_top, "ring.ntap_bottom - ring.ptap_top"),
        ("ring.ptap_psd_enclosure", ">=", r["pSD.c1"], "pSD.c1"),
        ("ring.ptap_psd_enclosure", ">=", r["Cnt.g2"] - r["Cnt.c"], "Cnt.g2"),
        ("ring.vcont_y0", ">=", t.ring.cont_pitch, "Cnt.b along the leg"),
        ("well.nwell_top", ">=", t.rail.vdd_y + half + r["NW.e"], "NW.e"),
        ("well.nwell_x_ext", ">=", half + r["NW.e"], "NW.e"),
        ("psd.pmos_x_inset", ">=", half + r["pSD.d1"], "pSD.d1"),
        ("psd.pmos_x_inset", ">=", r["Cnt.a"] / 2 + r["Cnt.g1"], "Cnt.g1"),
        ("psd.pmos_top", "<=", t.rail.vdd_y - half - r["pSD.d1"], "pSD.d1"),
        ("psd.pmos_top", "<=", t.rail.vdd_y - r["Cnt.a"] / 2 - r["Cnt.g1"], "Cnt.g1"),
        ("psd.pmos_bottom", "<=", t.devices.pmos_bottom_min - r["pSD.i"], "pSD.i"),
        ("psd.pmos_bottom", ">=", t.devices.nmos_top_max + r["pSD.j"], "pSD.j"),
        ("devices.nmos_bottom", ">=", t.rail.vss_y + half + t.ring.ptap_psd_enclosure + r["pSD.j"], "pSD.j"),
        ("devices.nmos_bottom", ">=", t.rail.vss_y + half + r["Act.b"], "Act.b"),
        ("devices.nmos_bottom", ">=", t.rail.vss_y + half + r["Gat.d"] + r["Gat.c"], "Gat.c, Gat.d"),
        ("devices.nmos_top_max", "<=", edge - r["NW.d"], "NW.d"),
        ("devices.pmos_bottom_min", ">=", edge + r["NW.c"], "NW.c"),
        ("devices.pmos_top", "<=", t.psd.pmos_top - r["pSD.i"], "pSD.i"),
        ("devices.pmos_top", "<=", t.rail.vdd_y - half - r["Gat.d"] - r["Gat.c"], "Gat.c, Gat.d"),
        ("devices.gate_x_min", ">=", half + t.ring.ptap_psd_enclosure + r["pSD.j"], "pSD.j"),
        ("devices.gate_x_min", ">=", t.psd.pmos_x_inset + r["pSD.i"], "pSD.i"),
        ("devices.activ_x_min", ">=", half + r["Act.b"], "Act.b"),
        ("devices.activ_x_min", ">=", half + t.ring.ptap_psd_enclosure + r["pSD.d"], "pSD.d"),
        ("rail.width", ">=", r["M1.a"], "M1.a"),
        ("pins.k_min", ">=", (t.rail.width / 2 + r["M1.e"] + r["M1.a"] / 2) / t.pins.dy, "M1.e"),
    ]


def lookup(t, key):
    group, name = key.split(".")
    return getattr(getattr(t, group), name)


def check_template(t, r):
    for key, relation, bound, rules in template_checks(t, r):
        value = lookup(t, key)
        ok = {
            ">=": value >= bound - EPSILON,
            "<=": value <= bound + EPSILON,
            "==": abs(value - bound) <= EPSILON,
        }[relation]
        if not ok:
            raise TemplateError(
                f"template {key} = {value:g} breaks {rules}: needs {relation} {bound:g}")
    for group in vars(t).values():
        for name, value in vars(group).items():
            if isinstance(value, float) and abs(value / 0.005 - round(value / 0.005)) > EPSILON:
                raise TemplateError(f"template value {name} = {value} is off the 5 nm grid")


def load(rules_path=None, template_path=None):
    rules = Rules(load_rules(rules_path or RULES_FILE))
    template = load_template(template_path or TEMPLATE_FILE)
    check_template(template, rules)
    return template, rules
