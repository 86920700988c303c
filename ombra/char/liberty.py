import math
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import Attribute, EscapedString, Group

from .grid import LOADS, SLEWS

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
CORNERS = {"typ_1p20V_25C": ("tt", 1.2, 25), "slow_1p08V_125C": ("ss", 1.08, 125)}
SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGES = ("rise", "fall")
PHYSICAL = ("tap", "fill")
GATE_KEYS = ("inputs", "output", "function", "slews", "loads", "arcs", "capacitance", "leakage")
COMMON_KEYS = ("cell", "corner", "process", "vdd", "temp", "area", "kind")


class LibertyError(ValueError):
    pass


def _number(value):
    if value == 0:
        return "0"
    return f"{value:.7g}"


def _row(values):
    return EscapedString(", ".join(_number(v) for v in values))


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{what}: {value!r} is not a finite number")
    return float(value)


def _require(data, keys, where):
    for key in keys:
        if key not in data:
            raise LibertyError(f"{where}: missing key '{key}'")


def _grid(values, expected, what):
    """The results' index values, which must be the grid that the templates write."""
    if not isinstance(values, list) or len(values) != len(expected):
        raise LibertyError(f"{what}: expected {len(expected)} index values")
    values = [_finite(v, what) for v in values]
    if values != list(expected):
        raise LibertyError(f"{what}: {values} is not the library's grid {list(expected)}")


def _table(values, what, negative_allowed=True):
    size = len(SLEWS)
    if not isinstance(values, list) or len(values) != size or \
            any(not isinstance(row, list) or len(row) != size for row in values):
        raise LibertyError(f"{what}: expected a {size} x {size} table")
    table = [[_finite(v, what) for v in row] for row in values]
    if not negative_allowed and min(min(row) for row in table) < 0:
        raise LibertyError(f"{what}: negative value")


def _check_gate(result, where):
    _require(result, GATE_KEYS, where)
    inputs = result["inputs"]
    if not inputs or not all(isinstance(pin, str) for pin in inputs):
        raise LibertyError(f"{where}: inputs must name the input pins")
    _grid(result["slews"], SLEWS, f"{where}: slews")
    _grid(result["loads"], LOADS, f"{where}: loads")

    # arcs
    covered = []
    for arc in result["arcs"]:
        _require(arc, ("pin", "sense") + EDGES, f"{where}: arc")
        pin = arc["pin"]
        if pin not in inputs or pin in covered:
            raise LibertyError(f"{where}: arc from '{pin}' is unknown or repeated")
        covered.append(pin)
        if arc["sense"] not in SENSES:
            raise LibertyError(f"{where}: arc {pin}: unknown timing sense '{arc['sense']}'")
        for edge in EDGES:
            part = f"{where}: arc {pin} {edge}"
            _require(arc[edge], ("delay", "transition", "energy"), part)
            _table(arc[edge]["delay"], f"{part} delay", negative_allowed=False)
            _table(arc[edge]["transition"], f"{part} transition", negative_allowed=False)
            _table(arc[edge]["energy"], f"{part} energy")
    if sorted(covered) != sorted(inputs):
        raise LibertyError(f"{where}: no arc from {sorted(set(inputs) - set(covered))}")

    # pins and leakage
    for pin in inputs:
        _require(result["capacitance"], [pin], f"{where}: capacitance")
        _require(result["capacitance"][pin], EDGES, f"{where}: capacitance of {pin}")
        for edge in EDGES:
            if _finite(result["capacitance"][pin][edge], f"{where}: capacitance of {pin}") < 0:
                raise LibertyError(f"{where}: negative capacitance on {pin}")
    if not result["leakage"]:
        raise LibertyError(f"{where}: no leakage states")
    for state in result["leakage"]:
        _require(state, ("when", "power"), f"{where}: leakage")
        if sorted(state["when"]) != sorted(inputs) or \
                any(level not in (0, 1) for level in state["when"].values()):
            raise LibertyError(f"{where}: leakage state {state['when']} "
                               "must set each input to 0 or 1")
        _finite(state["power"], f"{where}: leakage power")


def _corner(corner, results):
    if corner not in CORNERS:
        raise LibertyError(f"unknown corner '{corner}'; known: {', '.join(CORNERS)}")
    if not results:
        raise LibertyError(f"{corner}: no results")
    names = set()
    for result in results:
        _require(result, COMMON_KEYS, f"result {result.get('cell', '?')}")
        where = f"{result['cell']} at {result['corner']}"
        seen = (result["corner"], result["process"], result["vdd"], result["temp"])
        if seen != (corner,) + CORNERS[corner]:
            raise LibertyError(f"{where}: corner {seen} does not belong in a "
                               f"{corner} library {(corner,) + CORNERS[corner]}")
        if result["cell"] in names:
            raise LibertyError(f"{where}: cell appears twice")
        names.add(result["cell"])
        if _finite(result["area"], f"{where}: area") <= 0:
            raise LibertyError(f"{where}: area must be positive")
        if result["kind"] == "gate":
            _check_gate(result, where)
        elif result["kind"] not in PHYSICAL:
            raise LibertyError(f"{where}: unknown kind '{result['kind']}'")
    first = results[0]
    return first["process"], float(first["vdd"]), float(first["temp"])


def _template(kind, name, transition_variable):
    return Group(kind, [name], attributes=[
        Attribute("variable_1", transition_variable),
        Attribute("variable_2", "total_output_net_capacitance"),
        _index("index_1", SLEWS),
        _index("index_2", LOADS)])


def _index(name, values):
    # a plain quoted string keeps the index on one line, as the kit writes it
    return Attribute(name, [str(_row(values))])


def _lookup_table(kind, template, result, values):
    group = Group(kind, [template], attributes=[
        _index("index_1", result["slews"]), _index("index_2", result["loads"])])
    group["values"] = [_row(row) for row in values]
    return group


def _pg_pins():
    pins = []
    for name, pg_type in (("VDD", "primary_power"), ("VSS", "primary_ground"),
                          ("VNW", "nwell"), ("VPW", "pwell")):
        pin = Group("pg_pin", [name], attributes=[Attribute("voltage_name", name),
                                                  Attribute("pg_type", pg_type)])
        if pg_type in ("nwell", "pwell"):
            pin["physical_connection"] = "device_layer"
        pins.append(pin)
    return pins


def _signal_pin(name, direction):
    return Group("pin", [name], attributes=[
        Attribute("direction", direction),
        Attribute("related_power_pin", "VDD"),
        Attribute("related_ground_pin", "VSS"),
        Attribute("related_bias_pin", EscapedString("VNW VPW"))])


def _when(state, inputs):
    return "&".join(pin if state[pin] else f"!{pin}" for pin in inputs)


def _physical_cell(result):
    # a tap or fill carries no logic: dont_touch and dont_use keep synthesis and resizing off it
    cell = Group("cell", [result["cell"]], attributes=[
        Attribute("area", _number(result["area"])),
        Attribute("dont_touch", "true"),
        Attribute("dont_use", "true")])
    cell.groups += _pg_pins()
    return cell


def _gate_cell(result):
    inputs = result["inputs"]
    leakage = result["leakage"]
    cell = Group("cell", [result["cell"]], attributes=[
        Attribute("area", _number(result["area"])),
        Attribute("cell_leakage_power",
                  _number(sum(state["power"] for state in leakage) / len(leakage)))])

    # leakage states
    for state in leakage:
        cell.groups.append(Group("leakage_power", attributes=[
            Attribute("value", _number(state["power"])),
            Attribute("when", EscapedString(_when(state["when"], inputs)))]))
    cell.groups += _pg_pins()

    # inputs
    for name in inputs:
        rise, fall = (result["capacitance"][name][edge] for edge in EDGES)
        pin = _signal_pin(name, "input")
        pin["capacitance"] = _number((rise + fall) / 2)
        pin["rise_capacitance"] = _number(rise)
        pin["fall_capacitance"] = _number(fall)
        pin["max_transition"] = _number(result["slews"][-1])
        cell.groups.append(pin)

    # output and arcs
    output = _signal_pin(result["output"], "output")
    output["function"] = EscapedString(result["function"])
    output["max_capacitance"] = _number(result["loads"][-1])
    for arc in result["arcs"]:
        timing = Group("timing", attributes=[
            Attribute("related_pin", EscapedString(arc["pin"])),
            Attribute("timing_sense", arc["sense"]),
            Attribute("timing_type", "combinational")])
        for edge in EDGES:
            timing.groups.append(_lookup_table(f"cell_{edge}", DELAY_TEMPLATE, result,
                                               arc[edge]["delay"]))
            timing.groups.append(_lookup_table(f"{edge}_transition", DELAY_TEMPLATE, result,
                                               arc[edge]["transition"]))
        output.groups.append(timing)
    for arc in result["arcs"]:
        power = Group("internal_power", attributes=[
            Attribute("related_pin", EscapedString(arc["pin"]))])
        for edge in EDGES:
            power.groups.append(_lookup_table(f"{edge}_power", POWER_TEMPLATE, result,
                                              arc[edge]["energy"]))
        output.groups.append(power)
    cell.groups.append(output)
    return cell


def library_text(corner, results):
    process, vdd, temp = _corner(corner, results)
    name = f"ombra_tile_{corner}"
    library = Group("library", [name], attributes=[
        Attribute("delay_model", "table_lookup"),
        Attribute("capacitive_load_unit", ["1", "pf"]),
        Attribute("current_unit", EscapedString("1uA")),
        Attribute("leakage_power_unit", EscapedString("1pW")),
        Attribute("time_unit", EscapedString("1ns")),
        Attribute("voltage_unit", EscapedString("1V")),
        Attribute("input_threshold_pct_fall", "50"),
        Attribute("input_threshold_pct_rise", "50"),
        Attribute("output_threshold_pct_fall", "50"),
        Attribute("output_threshold_pct_rise", "50"),
        Attribute("slew_derate_from_library", "1"),
        Attribute("slew_lower_threshold_pct_fall", "20"),
        Attribute("slew_lower_threshold_pct_rise", "20"),
        Attribute("slew_upper_threshold_pct_fall", "80"),
        Attribute("slew_upper_threshold_pct_rise", "80"),
        Attribute("nom_process", "1"),
        Attribute("nom_temperature", _number(temp)),
        Attribute("nom_voltage", _number(vdd)),
        Attribute("default_operating_conditions", name)])
    for net, level in (("VDD", vdd), ("VSS", 0), ("VNW", vdd), ("VPW", 0)):
        library.attributes.append(Attribute("voltage_map", [net, _number(level)]))

    # conditions and templates
    library.groups.append(Group("operating_conditions", [name], attributes=[
        Attribute("process", "1"),
        Attribute("process_label", EscapedString(process)),
        Attribute("temperature", _number(temp)),
        Attribute("voltage", _number(vdd))]))
    library.groups.append(_template("lu_table_template", DELAY_TEMPLATE, "input_net_transition"))
    library.groups.append(_template("power_lut_template", POWER_TEMPLATE, "input_transition_time"))

    for result in sorted(results, key=lambda r: r["cell"]):
        build = _physical_cell if result["kind"] in PHYSICAL else _gate_cell
        library.groups.append(build(result))
    return "/* generated by ombra char; do not edit */\n" + str(library) + "\n"


def write_library(path, corner, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(corner, results))
    return path


def _floats(attribute, what):
    try:
        return [float(v) for v in attribute.split(",")]
    except ValueError:
        raise LibertyError(f"{what}: not a list of numbers: {attribute!r}") from None


def _position(values, point, what):
    for position, value in enumerate(values):
        if math.isclose(value, point, rel_tol=1e-6):
            return position
    raise LibertyError(f"{what} {point} is not an index of the table {values}")


def lookup(path, cell, pin, edge, slew, load):
    path = Path(path)
    if edge not in EDGES:
        raise LibertyError(f"edge must be rise or fall, not '{edge}'")
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: not readable as Liberty ({error})") from None
    where = f"{path}: {cell} {pin} -> {edge}"

    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise LibertyError(f"{path}: cell {cell} is not in the library")
    timings = [timing for output in cells[0].get_groups("pin")
               for timing in output.get_groups("timing")
               if str(timing.get("related_pin", "")).strip('"') == pin]
    if len(timings) != 1:
        raise LibertyError(f"{where}: no single timing arc in the file")
    tables = timings[0].get_groups(f"cell_{edge}")
    if len(tables) != 1:
        raise LibertyError(f"{where}: no cell_{edge} table")
    table = tables[0]

    try:
        index_1 = _floats(str(table["index_1"][0]).strip('"'), f"{where} index_1")
        index_2 = _floats(str(table["index_2"][0]).strip('"'), f"{where} index_2")
        values = [_floats(row.value, f"{where} values") for row in table["values"]]
    except (TypeError, IndexError, AttributeError):
        raise LibertyError(f"{where}: table lacks index_1, index_2 or values") from None
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{where}: values do not match the table's indices")
    return values[_position(index_1, slew, "slew")][_position(index_2, load, "load")]
