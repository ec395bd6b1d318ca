from nadir_load.kit.header import format_attribute

TEMPLATE = "nadir_slew_load"
MARK = 'comment : "written by nadir_load";'
POWER_PINS = (("vdd", "primary_power"), ("vss", "primary_ground"),
              ("iovdd", "primary_power"), ("iovss", "primary_ground"))
RELATED = {"core": ("vdd", "vss"), "pad": ("iovdd", "iovss")}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DEFAULTS = ("default_max_transition",)


class WriterError(ValueError):
    pass


def _numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def library_name(corner):
    return f"nadir_io_{corner.name}"


def header_lines(corner, header, first_line, defaults=None):
    """defaults: design-rule defaults of the library, such as default_max_transition in ns."""
    lines = [
        f"/* {first_line} */",
        f"library ({library_name(corner)}) {{",
        f"  {MARK}",
        "  delay_model : table_lookup;",
    ]
    lines += [f"  {format_attribute(name, value)}" for name, value in header.items()]
    for name, value in (defaults or {}).items():
        if name not in DEFAULTS:
            raise WriterError(f"{name} is not a design-rule default the writer knows ({', '.join(DEFAULTS)})")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise WriterError(f"{name} {value!r} is not a positive number")
        lines.append(f"  {name} : {value:g};")
    lines += [
        f"  nom_process : {corner.process:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        f"    process : {corner.process:g};",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (vdd, {corner.vdd:g});",
        "  voltage_map (vss, 0);",
        f"  voltage_map (iovdd, {corner.vddio:g});",
        "  voltage_map (iovss, 0);",
    ]
    for kind, level in (("pad", corner.vddio), ("core", corner.vdd)):
        lines += [f"  input_voltage ({kind}) {{", f"    vil : 0;", f"    vih : {level:g};",
                  "    vimin : 0;", f"    vimax : {level:g};", "  }"]
        lines += [f"  output_voltage ({kind}) {{", f"    vol : 0;", f"    voh : {level:g};",
                  "    vomin : 0;", f"    vomax : {level:g};", "  }"]
    lines += [
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("1, 2");',
        '    index_2 ("1, 2");',
        "  }",
    ]
    return lines


def _table(name, arc):
    rows = ", \\\n".join(f'          "{_numbers(row)}"' for row in arc["tables"][name])
    return [
        f"        {name} ({TEMPLATE}) {{",
        f'          index_1 ("{_numbers(arc["input_slew_ns"])}");',
        f'          index_2 ("{_numbers(arc["load_pf"])}");',
        "          values ( \\",
        rows + " \\",
        "          );",
        "        }",
    ]


AXIS_MARGIN = 1.25           # a load axis runs to this share of its pin's max_capacitance


def _check_axis(arc, max_capacitance):
    if max_capacitance is not None and arc["load_pf"][-1] < AXIS_MARGIN * max_capacitance:
        raise WriterError(
            f"{arc['cell']} {arc['related']}->{arc['pin']}: load axis ends at {arc['load_pf'][-1]:g} pF, "
            f"below {AXIS_MARGIN:g} times max_capacitance {max_capacitance:g} pF; extend its grid and rebuild")
    for name in TABLES:
        table = arc["tables"].get(name)
        if table is None:
            raise WriterError(f"{arc['cell']} {arc['pin']}: no {name} table")
        if len(table) != len(arc["input_slew_ns"]) or any(len(row) != len(arc["load_pf"]) for row in table):
            raise WriterError(f"{arc['cell']} {arc['pin']}: {name} does not match its axes")


def _capacitance(cell, pin, capacitances):
    if pin not in capacitances:
        raise WriterError(f"{cell.name}: no capacitance measured for {pin}")
    # capacitance is the mean of the two figures as written, so a file read back writes the same
    rise, fall = (f"{value:.6g}" for value in capacitances[pin])
    return [
        f"      capacitance : {(float(rise) + float(fall)) / 2:.6g};",
        f"      rise_capacitance : {rise};",
        f"      fall_capacitance : {fall};",
    ]


def _limit(kind, pin, value, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise WriterError(f"{pin}: {kind} {value!r} is not a positive number of {unit}")
    return f"      {kind} : {value:.6g};"


def cell_lines(cell, corner, arcs, capacitances, area, limits=None):
    """One cell group. arcs: characterised arcs of the cell; capacitances: pin -> (rise, fall) in pF;
    limits: {"max_capacitance": pin -> pF, "max_transition": pin -> ns}, for the pins that have one."""
    limits = limits or {}
    max_capacitance = limits.get("max_capacitance", {})
    max_transition = limits.get("max_transition", {})
    for kind, table in (("max_capacitance", max_capacitance), ("max_transition", max_transition)):
        wrong = [pin for pin in table if pin not in cell.ports or pin not in (cell.outputs if kind == "max_capacitance"
                                                                               else cell.inputs)]
        if wrong:
            raise WriterError(f"{cell.name}: {kind} on {', '.join(wrong)}, which is not "
                              f"{'an output' if kind == 'max_capacitance' else 'an input'}")
    lines = [
        f"  cell ({cell.name}) {{",
        f"    area : {area:g};",
        "    pad_cell : true;",
        "    dont_touch : true;",          # pads are placed by hand, never by synthesis
        "    dont_use : true;",
    ]
    for name, kind in POWER_PINS:
        lines += [f"    pg_pin ({name}) {{", f"      voltage_name : {name};", f"      pg_type : {kind};", "    }"]
    pins = list(cell.inputs) + [pin for pin in cell.outputs if pin not in cell.inputs]
    for pin in pins:
        direction = cell.direction(pin)
        rail = cell.rail_of(pin)
        power, ground = RELATED[rail]
        lines += [f"    pin ({pin}) {{", f"      direction : {direction};"]
        if pin == cell.pad_pin:
            lines.append("      is_pad : true;")
        if direction != "input":
            lines.append(f'      function : "{cell.function[pin]}";')
        if pin in cell.three_state:
            lines.append(f'      three_state : "{cell.three_state[pin]}";')
        if pin in cell.capacitance_pins():
            lines += _capacitance(cell, pin, capacitances)
        if pin in max_transition:
            lines.append(_limit("max_transition", pin, max_transition[pin], "ns"))
        if pin in max_capacitance:
            lines.append(_limit("max_capacitance", pin, max_capacitance[pin], "pF"))
        if direction != "output":
            lines.append(f"      input_voltage : {rail};")
        if direction != "input":
            lines.append(f"      output_voltage : {rail};")
        lines += [f"      related_power_pin : {power};", f"      related_ground_pin : {ground};"]
        for arc in arcs:
            if arc["pin"] != pin or direction == "input":
                continue
            _check_axis(arc, max_capacitance.get(pin))
            lines += [
                "      timing () {",
                f'        related_pin : "{arc["related"]}";',
                f"        timing_sense : {arc['timing_sense']};",
                f"        timing_type : {arc['timing_type']};",
            ]
            for name in TABLES:
                lines += _table(name, arc)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write_library(path, corner, header, first_line, cells, defaults=None):
    """cells: cell groups, each a list of lines."""
    lines = header_lines(corner, header, first_line, defaults)
    for group in cells:
        lines += group
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)
    return path
