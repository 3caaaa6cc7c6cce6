"""device parasitic estimate: source and drain fringe on the kit's lvt cards, junction perimeter a fin"""

import argparse
import os
import re
import sys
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
KIT_MODELS = "asap7/models/ngspice/7nm_{process}.pm"
KIT_CELLS = "asap7/netlist/asap7sc7p5t_28_L.cdl"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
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


def fringes(scale=1.0):
    """the fringe of the lvt cards and of their margin copies at a run's scale"""
    # The margin copies stand for the NAND-matched fringe, so a margin run at or above it
    # puts them at the run's own fringe rather than scaling them twice.
    return FRINGE * scale, FRINGE * max(scale, MARGIN_SCALE)


def model_cards(kit_text, scale=1.0):
    """the kit's nmos_lvt and pmos_lvt cards with the fringe set, and copies of them under the
    margin names at the margin fringe"""
    fringe, margin = fringes(scale)
    cards = _cards(kit_text, fringe) + _cards(kit_text, margin, MARGIN_MODELS)
    return f"{MARK}, fringe {fringe:.4g} F/m, {MARGIN_MODELS['nmos_lvt']} at {margin:.4g} F/m\n" + cards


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


def read_cards(text):
    """{model: {"cfs": [values], "cfd": [values]}} of every .model card in a model file"""
    # comment lines may stand between a card's continuation lines
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    cards = {}
    for line in logical_lines("\n".join(lines)):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".model":
            continue
        name = words[1].lower()
        if name in cards:
            raise EstimateError(f"model {name} defined twice")
        found = re.findall(rf"\b(cfs|cfd)\s*=\s*(\S+)", line.partition("$")[0], re.I)
        cards[name] = {key: [] for key in ("cfs", "cfd")}
        for key, value in found:
            if not re.fullmatch(NUMBER, value):
                raise EstimateError(f"{name}: {key} = {value} is not a number")
            cards[name][key.lower()].append(float(value))
    return cards


def check_card(text, scale=None):
    """raise unless a model file is the estimate's cards, at scale if one is given; returns the
    scale of its fringe"""
    if not text.startswith(MARK):
        raise EstimateError("model file without the estimate's mark")
    cards = read_cards(text)
    wanted = {*MODELS, *MARGIN_MODELS.values()}
    if set(cards) != wanted:
        raise EstimateError("estimate cards " + ", ".join(sorted(cards)) + ", wanted " + ", ".join(sorted(wanted)))
    values = {}
    for name, entries in cards.items():
        for key, found in entries.items():
            if len(found) != 1:
                raise EstimateError(f"{name}: {len(found)} {key} entries, wanted one")
        if entries["cfs"] != entries["cfd"]:
            raise EstimateError(f"{name}: cfs {entries['cfs'][0]:.4g} and cfd {entries['cfd'][0]:.4g} differ")
        values[name] = entries["cfs"][0]
    found = values["nmos_lvt"] / FRINGE
    if not 0.999 <= found <= 4.004:
        raise EstimateError(f"fringe {values['nmos_lvt']:.4g} F/m lies outside 1 to 4 times {FRINGE:.4g}")
    fringe, margin = fringes(found if scale is None else scale)
    for name, value in values.items():
        expected = margin if name in MARGIN_MODELS.values() else fringe
        if abs(value - expected) > 1e-3 * expected:
            raise EstimateError(f"{name}: fringe {value:.4g} F/m, wanted {expected:.4g}")
    return found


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


def header(text, card_path, origin=Path(".")):
    """signoff's corner header with its kit model include replaced by the estimate's cards; a
    relative include is taken from origin, the header's folder, as ngspice takes it"""
    lines, models = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and words[-1].strip("\"'").endswith(".pm"):
            models.append(Path(origin) / words[-1].strip("\"'"))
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
    text, kit_models = header(Path(header_path).read_text(), card, Path(header_path).parent)
    if not kit_models.is_file():
        raise EstimateError(f"missing {kit_models}")
    card.write_text(model_cards(kit_models.read_text(), scale))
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
                check_card(path.read_text())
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


def kit_cell(text, name):
    """one cell of the kit's schematic netlist as signoff writes it, with its junction perimeter"""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise EstimateError(f"no cell {name} in the kit's netlist")
    lines = []
    for line in found.group(0).splitlines():
        if line[:1].lower() == "m":
            line = "N" + re.sub(r"\s+w\s*=\s*\S+", "", line, flags=re.I)
        lines.append(line)
    return netlist("\n".join(lines))


def kit_path(pattern, **names):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EstimateError("PDK_ROOT unset")
    path = Path(root) / pattern.format(**names)
    if not path.is_file():
        raise EstimateError(f"missing {path}")
    return path


def write_by_hand(process, folder, cells=(), scale=None):
    """the estimate's cards at a kit corner and kit cells with their perimeter, for a deck run by hand"""
    scale = fringe_scale() if scale is None else scale
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = [folder / CARD_NAME]
    written[0].write_text(model_cards(kit_path(KIT_MODELS, process=process.upper()).read_text(), scale))
    kit = kit_path(KIT_CELLS).read_text() if cells else ""
    for name in cells:
        written.append(folder / f"{name}.sp")
        written[-1].write_text(kit_cell(kit, name))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="device parasitic estimate")
    commands = parser.add_subparsers(dest="command", required=True)
    hand = commands.add_parser("hand", help="cards and kit cells for a deck run by hand")
    hand.add_argument("--process", default="tt", choices=("tt", "ss", "ff"))
    hand.add_argument("--out", required=True)
    hand.add_argument("cells", nargs="*")
    commands.add_parser("margin-scale", help="the fringe scale of the margin run")
    args = parser.parse_args(argv)
    if args.command == "margin-scale":
        print(f"{MARGIN_SCALE:g}")
        return 0
    try:
        for path in write_by_hand(args.process, args.out, args.cells):
            print(path)
    except EstimateError as error:
        print(f"estimate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
