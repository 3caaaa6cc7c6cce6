"""device parasitic estimate: source and drain fringe on the kit's lvt cards, junction perimeter a fin"""

import os
import re
from pathlib import Path

# Calibrated on a ring of five kit INVx4 against the kit's extracted netlist at tt. The kit has one
# typical extraction, so the estimate is the same at every corner and no corner parameter scales it.
FRINGE = 2.1e-10            # cfs = cfd, F/m
PERIMETER = 9e-9            # psej = pdej, m a fin
MODELS = ("nmos_lvt", "pmos_lvt")

# the kit's extracted NAND2xp33 runs 11 to 35% slower than the estimate, and within 10% of it at 1.6 times
MARGIN_SCALE = 1.6
MARGIN_MODELS = {model: f"{model}_margin" for model in MODELS}
SCALE_VARIABLE = "TILECLK_FRINGE_SCALE"

MARK = "* device parasitic estimate"
HEADER_NAME = "estimate_header.spice"
CARD_NAME = "estimate_models.pm"
NETLIST_NAME = "estimate_cells.spice"
DEVICE = re.compile(r"^\s*n\S*\s+(?:\S+\s+){4}(nmos_lvt|pmos_lvt)\S*\b(.*)$", re.I)
KIT_CELL = re.compile(r"^\.subckt\s+(\S+_ASAP7_75t_\w+)", re.I)


class EstimateError(ValueError):
    """a deck, a netlist or a model card that does not carry the estimate as written here"""


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1].rstrip() + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def fringe_scale(env=None):
    """the fringe's scale for this run: 1, or the margin run's value from the environment"""
    env = os.environ if env is None else env
    text = env.get(SCALE_VARIABLE, "1")
    try:
        scale = float(text)
    except ValueError:
        raise EstimateError(f"{SCALE_VARIABLE}={text!r} is not a number") from None
    if not 1.0 <= scale <= 4.0:
        raise EstimateError(f"{SCALE_VARIABLE}={scale:g} lies outside 1 to 4")
    return scale


def model_cards(kit_text, fringe=FRINGE, margin=MARGIN_SCALE):
    """the kit's nmos_lvt and pmos_lvt cards with the fringe set, and copies of them under the
    margin names with the fringe at margin times"""
    cards = _cards(kit_text, fringe) + _cards(kit_text, fringe * margin, MARGIN_MODELS)
    return f"{MARK}, fringe {fringe:.4g} F/m, {MARGIN_MODELS['nmos_lvt']} at {margin:g} times\n" + cards


def _cards(kit_text, fringe, rename=None):
    rename = rename or {}
    cards = []
    for model in MODELS:
        found = re.search(rf"^\.model\s+{model}\s.*?(?=^\.model|\Z)", kit_text, re.M | re.S | re.I)
        if not found:
            raise EstimateError(f"no {model} card in the kit's models")
        card = found.group(0)
        for name in ("cfs", "cfd"):
            card, count = re.subn(rf"(\+\s*|\s){name}(\s*=\s*)0(?=\s)", rf"\g<1>{name}\g<2>{fringe:.4g}", card)
            if count != 1:
                raise EstimateError(f"{model}: {count} zero {name} entries, wanted one")
        if model in rename:
            card = re.sub(rf"^\.model\s+{model}\b", f".model {rename[model]}", card, flags=re.I)
        cards.append(card.rstrip() + "\n")
    return "".join(cards)


def perimeter(fins):
    return PERIMETER * fins


def junctions(line):
    """a kit device line with its junction perimeter added; other lines as they are"""
    device = DEVICE.match(line)
    if not device:
        return line
    body, dollar, comment = line.partition("$")
    if re.search(r"\b(psej|pdej)\s*=", body, re.I):
        raise EstimateError(f"kit device line already has a junction: {line}")
    fins = re.search(r"\bnfin\s*=\s*(\d+)\b", body, re.I)
    if not fins:
        raise EstimateError(f"device line without nfin: {line}")
    value = perimeter(int(fins.group(1)))
    return f"{body.rstrip()} psej={value:.4g} pdej={value:.4g}" + (f" {dollar}{comment}" if dollar else "")


def check_device(line):
    """raise unless a device line carries psej = pdej of the perimeter a fin"""
    body = line.partition("$")[0]
    fins = re.search(r"\bnfin\s*=\s*(\d+)\b", body, re.I)
    if not fins:
        raise EstimateError(f"device line without nfin: {line}")
    wanted = perimeter(int(fins.group(1)))
    for name in ("psej", "pdej"):
        hits = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)(\w*)", body, re.I)
        if len(hits) != 1:
            raise EstimateError(f"device line with {len(hits)} {name} entries: {line}")
        value = number(*hits[0])
        if abs(value - wanted) > 1e-3 * wanted:
            raise EstimateError(f"{name} = {value:.4g} against {wanted:.4g} for its fins: {line}")


SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(mantissa, suffix=""):
    suffix = suffix.lower()
    if suffix not in SUFFIX:
        raise EstimateError(f"unit {suffix!r} not read")
    return float(mantissa) * SUFFIX[suffix]


def netlist(text, margin_cells=()):
    """signoff's cell netlist with the junction perimeter on every kit cell's devices, and the
    devices of margin_cells on the margin cards; the project's own device lines must carry
    their perimeter already"""
    lines, kit, margin, seen = [], False, False, set()
    for line in logical_lines(text):
        start = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if start:
            kit = bool(KIT_CELL.match(line))
            margin = start.group(1) in margin_cells
            seen |= {start.group(1)} if margin else set()
        elif re.match(r"^\.ends\b", line, re.I):
            kit = margin = False
        elif DEVICE.match(line):
            if kit:
                line = junctions(line)
            else:
                check_device(line)
            if margin:
                line = re.sub(r"\b(nmos_lvt|pmos_lvt)\b", lambda hit: MARGIN_MODELS[hit.group(1).lower()], line,
                              count=1, flags=re.I)
        lines.append(line)
    missing = set(margin_cells) - seen
    if missing:
        raise EstimateError("no cell " + ", ".join(sorted(missing)) + " to put on the margin cards")
    return "\n".join(lines) + "\n"


def header(text, card_path):
    """signoff's corner header with its kit model include replaced by the estimate's cards"""
    lines, models = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and words[-1].strip("\"'").endswith(".pm"):
            models.append(Path(words[-1].strip("\"'")))
            line = f".include {card_path}"
        lines.append(line)
    if len(models) != 1:
        raise EstimateError(f"corner header with {len(models)} model includes, wanted one")
    return "\n".join(lines) + "\n", models[0]


def margin_netlist(netlist_path, cells, folder):
    """a copy of an estimate cell netlist with the devices of cells on the margin cards"""
    path = Path(folder) / f"margin_{Path(netlist_path).name}"
    path.write_text(netlist(Path(netlist_path).read_text(), cells))
    return path


def prepare(header_path, netlist_path, folder, scale=None):
    """write the estimate's header, cards and cell netlist into folder; returns their paths"""
    scale = fringe_scale() if scale is None else scale
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    card = folder / CARD_NAME
    text, kit_models = header(Path(header_path).read_text(), card)
    if not kit_models.is_file():
        raise EstimateError(f"missing {kit_models}")
    card.write_text(model_cards(kit_models.read_text(), FRINGE * scale))
    (folder / HEADER_NAME).write_text(text)
    (folder / NETLIST_NAME).write_text(netlist(Path(netlist_path).read_text()))
    return folder / HEADER_NAME, folder / NETLIST_NAME


def check_deck(text, origin=Path("."), depth=0):
    """raise unless a deck, with what it includes or loads by snload, takes the estimate's cards
    and no other lvt card, and every device line carries its junction perimeter; returns the
    count of estimate cards"""
    if depth > 8:
        raise EstimateError("includes nested too deep")
    cards = 0
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".include", ".inc", ".lib") or (keyword == "snload" and len(words) == 3):
            path = Path(words[1].strip("\"'"))
            path = path if path.is_absolute() else origin / path
            if not path.is_file():
                raise EstimateError(f"missing {path}")
            if path.suffix == ".pm":
                if path.name != CARD_NAME or not path.read_text().startswith(MARK):
                    raise EstimateError(f"deck loads models without the estimate: {path}")
                cards += 1
            else:
                cards += check_deck(path.read_text(), origin, depth + 1)
        elif keyword == ".model" and len(words) > 1 and words[1].lower() in (*MODELS, *MARGIN_MODELS.values()):
            raise EstimateError(f"deck defines {words[1]} itself")
        elif keyword == "altermod" and re.search(r"\bcf[sd]\b", line, re.I):
            raise EstimateError(f"deck alters the estimate's fringe: {line}")
        elif DEVICE.match(line):
            check_device(line)
    if depth == 0 and cards != 1:
        raise EstimateError(f"deck loads {cards} estimate cards, wanted one")
    return cards
