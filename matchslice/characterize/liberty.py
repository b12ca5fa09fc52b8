from matchslice import MatchsliceError

NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9
DELAY_TEMPLATE, ENERGY_TEMPLATE = "delay_template", "energy_template"
TABLES = (("cell_rise", "delay", 0), ("cell_fall", "delay", 1), ("rise_transition", "slew", 0), ("fall_transition", "slew", 1))


def number(value, digits=6):
    if value is None or value != value:
        raise MatchsliceError("a Liberty value is missing")
    return f"{value:.{digits}g}"


def row(values, scale):
    return ", ".join(number(value / scale) for value in values)


def table(name, template, grid, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{name} (\"{template}\") {{"]
    lines.append(f"{pad}  values ( \\")
    rows = [f"{pad}    \"{row(values, scale)}\"" for values in grid]
    lines.append(", \\\n".join(rows) + ");")
    lines.append(f"{pad}}}")
    return lines


def write(result, corner, settings):
    """The library of one corner: a list of cell results, each a dict as characterize() builds it."""
    name = settings.library_name(corner)
    slews = row(settings.slews, NS)
    loads = row(settings.loads, PF)
    lines = [
        f"/* {name}: written by python -m matchslice characterize from build/extracted on the grid of specs/characterize.toml */",
        f"library (\"{name}\") {{",
        "  technology (\"cmos\");",
        "  delay_model : \"table_lookup\";",
        "  bus_naming_style : \"%s[%d]\";",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1mA\";",
        "  leakage_power_unit : \"1nW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  capacitive_load_unit (1, \"pf\");",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_max_transition : " + number(settings.slews[-1] / NS) + ";",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions (\"{corner.label}\") {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : \"{corner.label}\";",
        f"  voltage_map (\"VDD\", {number(corner.vdd)});",
        "  voltage_map (\"VSS\", 0);",
        f"  lu_table_template (\"{DELAY_TEMPLATE}\") {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{slews}\");",
        f"    index_2 (\"{loads}\");",
        "  }",
        f"  power_lut_template (\"{ENERGY_TEMPLATE}\") {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{slews}\");",
        f"    index_2 (\"{loads}\");",
        "  }",
    ]
    for width in sorted({cell["bits"] for cell in result}):
        lines += [f"  type (\"bus{width}\") {{", "    base_type : array;", "    data_type : bit;", f"    bit_width : {width};",
                  f"    bit_from : {width - 1};", "    bit_to : 0;", "    downto : true;", "  }"]
    for cell in result:
        lines += _cell(cell, settings)
    lines += ["}", ""]
    return "\n".join(lines)


def _cell(cell, settings):
    leakage = cell["leakage"]
    lines = [f"  cell (\"{cell['name']}\") {{", f"    area : {number(cell['area'])};",
             f"    cell_leakage_power : {number(sum(watts for _, watts in leakage) / len(leakage) / NW)};"]
    for when, watts in leakage:
        lines += ["    leakage_power () {", f"      when : \"{when}\";", f"      value : {number(watts / NW)};", "    }"]
    lines += ["    pg_pin (\"VDD\") {", "      pg_type : primary_power;", "      voltage_name : \"VDD\";", "    }",
              "    pg_pin (\"VSS\") {", "      pg_type : primary_ground;", "      voltage_name : \"VSS\";", "    }"]
    supplies = ["related_power_pin : \"VDD\";", "related_ground_pin : \"VSS\";"]
    for port in cell["ports"]:
        if not port["bus"]:
            # a spine is one pin for every bit
            pin, = port["pins"]
            lines += _pin(pin, settings, 4, [f"direction : {port['direction']};", *supplies])
            continue
        lines += [f"    bus (\"{port['name']}\") {{", f"      bus_type : \"bus{cell['bits']}\";", f"      direction : {port['direction']};",
                  *(f"      {line}" for line in supplies)]
        for pin in port["pins"]:
            lines += _pin(pin, settings, 6)
        lines.append("    }")
    lines.append("  }")
    return lines


def _pin(pin, settings, indent, head=()):
    pad, inner, deep = " " * indent, " " * (indent + 2), " " * (indent + 4)
    lines = [f"{pad}pin (\"{pin['name']}\") {{", *(f"{inner}{line}" for line in head)]
    if "capacitance" in pin:
        rise, fall = pin["capacitance"]
        lines += [f"{inner}capacitance : {number((rise + fall) / 2 / PF)};", f"{inner}rise_capacitance : {number(rise / PF)};",
                  f"{inner}fall_capacitance : {number(fall / PF)};", f"{inner}max_transition : {number(settings.slews[-1] / NS)};"]
    if "min_pulse_width" in pin:
        high, low = pin["min_pulse_width"]
        lines += [f"{inner}min_pulse_width_high : {number(high / NS)};", f"{inner}min_pulse_width_low : {number(low / NS)};"]
    if "function" in pin:
        lines += [f"{inner}function : \"{pin['function']}\";", f"{inner}max_capacitance : {number(settings.loads[-1] / PF)};"]
    for arc in pin.get("arcs", []):
        when = [f"{deep}when : \"{arc['when']}\";"] if arc.get("when") else []
        lines += [f"{inner}timing () {{", f"{deep}related_pin : \"{arc['related']}\";", f"{deep}timing_sense : {arc['sense']};",
                  f"{deep}timing_type : combinational;", *when]
        for name, kind, edge in TABLES:
            lines += table(name, DELAY_TEMPLATE, [[values[edge] for values in line] for line in arc[kind]], NS, indent + 4)
        lines.append(f"{inner}}}")
        lines += [f"{inner}internal_power () {{", f"{deep}related_pin : \"{arc['related']}\";", *when]
        for name, edge in (("rise_power", 0), ("fall_power", 1)):
            lines += table(name, ENERGY_TEMPLATE, [[values[edge] for values in line] for line in arc["energy"]], PJ, indent + 4)
        lines.append(f"{inner}}}")
    lines.append(f"{pad}}}")
    return lines
