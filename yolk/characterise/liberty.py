"""Liberty text of one corner from the characterised cells."""

from yolk.characterise.grid import SLEW_LAST
from yolk.characterise.tables import EDGES
from yolk.families import FAMILIES

THRESHOLDS = """\
    input_threshold_pct_rise : 50.0 ;
    input_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    slew_derate_from_library : 1.0 ;"""

PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS = {"VPWR": "VPB", "VGND": "VNB"}


class LibertyError(ValueError):
    pass


def _numbers(values, digits):
    return ", ".join(f"{value:.{digits}f}" for value in values)


def _table(kind, template, slews, loads, values, digits, indent):
    pad = " " * indent
    rows = [f'"{_numbers(row, digits)}"' for row in values]
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{_numbers(slews, 6)}") ;',
             f'{pad}  index_2 ("{_numbers(loads, 6)}") ;',
             f"{pad}  values ( \\"]
    lines += [f"{pad}    {row}{', ' if k < len(rows) - 1 else ''}\\" for k, row in enumerate(rows)]
    lines += [f"{pad}  ) ;", f"{pad}}}"]
    return lines


def _flop_templates(cells):
    flops = [cell.flop for cell in cells if cell.flop]
    lines = []
    for rows, columns in sorted({(len(tables.clock_slews), len(tables.clear_slews)) for tables in flops}):
        lines += [f"  lu_table_template (yolk_constraint_{rows}x{columns}) {{",
                  "    variable_1 : related_pin_transition ;",
                  "    variable_2 : constrained_pin_transition ;",
                  f'    index_1 ("{", ".join(str(k + 1) for k in range(rows))}") ;',
                  f'    index_2 ("{", ".join(str(k + 1) for k in range(columns))}") ;',
                  "  }"]
    for size in sorted({len(axis) for tables in flops for axis in (tables.clock_slews, tables.clear_slews)}):
        lines += [f"  lu_table_template (yolk_pulse_{size}) {{", "    variable_1 : related_pin_transition ;",
                  f'    index_1 ("{", ".join(str(k + 1) for k in range(size))}") ;', "  }"]
    for size in sorted({len(tables.energy_slews) for tables in flops}):
        lines += [f"  power_lut_template (yolk_input_energy_{size}) {{", "    variable_1 : input_transition_time ;",
                  f'    index_1 ("{", ".join(str(k + 1) for k in range(size))}") ;', "  }"]
    return lines


def _templates(cells):
    sizes = sorted({(len(cell.slews), len(cell.loads)) for cell in cells if cell.timings})
    lines = []
    for rows, columns in sizes:
        for group, name in (("lu_table_template", "delay"), ("power_lut_template", "energy")):
            lines += [
                f"  {group} (yolk_{name}_{rows}x{columns}) {{",
                "    variable_1 : input_net_transition ;" if name == "delay"
                else "    variable_1 : input_transition_time ;",
                "    variable_2 : total_output_net_capacitance ;",
                f'    index_1 ("{", ".join(str(k + 1) for k in range(rows))}") ;',
                f'    index_2 ("{", ".join(str(k + 1) for k in range(columns))}") ;',
                "  }",
            ]
    return lines


def _pg_pins(family):
    lines = []
    for port in family.supplies:
        lines += [f"    pg_pin ({port}) {{", f"      voltage_name : {port} ;", f"      pg_type : {PG_TYPES[port]} ;"]
        if port in ("VPB", "VNB"):
            lines.append("      physical_connection : device_layer ;")
        elif BIAS[port] in family.supplies:
            lines.append(f"      related_bias_pin : {BIAS[port]} ;")
        lines.append("    }")
    return lines


def _related(family):
    lines = []
    if "VPWR" in family.supplies:
        lines.append("      related_power_pin : VPWR ;")
    if "VGND" in family.supplies:
        lines.append("      related_ground_pin : VGND ;")
    return lines


def _row(kind, template, axis, values, indent):
    pad = " " * indent
    return [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{_numbers(axis, 6)}") ;',
            f'{pad}  values ("{_numbers(values, 6)}") ;', f"{pad}}}"]


def _flop_cell(cell, figures):
    """A toggling flop with an active-low clear: the ff group, its arcs, constraints and pin energy."""
    family = FAMILIES[cell.family]
    found = figures.flop
    if found is None:
        raise LibertyError(f"{cell.name}: a flop without constraints")
    clock, clear = family.flop["clocked_on"], family.flop["clear"].lstrip("!")
    [output] = family.outputs
    if len(figures.leakage) != 6:
        raise LibertyError(f"{cell.name}: {len(figures.leakage)} leakage states, where a flop with a clear has 6")
    lines = [f"  cell ({cell.name}) {{", f"    area : {figures.area:.6f} ;",
             f"    cell_leakage_power : {figures.cell_leakage:.6g} ;"]
    for when, power in figures.leakage:
        lines += ["    leakage_power () {", f"      value : {power:.6g} ;", f'      when : "{when}" ;', "    }"]
    lines += ['    ff ("IQ", "IQN") {', *(f'      {key} : "{value}" ;' for key, value in family.flop.items()), "    }"]
    lines += _pg_pins(family)

    size = f"{len(figures.slews)}x{len(figures.loads)}"
    constraint = f"yolk_constraint_{len(found.clock_slews)}x{len(found.clear_slews)}"
    for pin in family.inputs:
        if pin not in figures.capacitance:
            raise LibertyError(f"{cell.name}: input {pin} has no measured capacitance")
        rise, fall = figures.capacitance[pin]["rise"], figures.capacitance[pin]["fall"]
        lines += [f"    pin ({pin}) {{", "      direction : input ;"]
        if pin == clock:
            lines.append("      clock : true ;")
        lines += [f"      max_transition : {SLEW_LAST:.6f} ;",
                  f"      capacitance : {(rise + fall) / 2:.6f} ;",
                  f"      rise_capacitance : {rise:.6f} ;",
                  f"      fall_capacitance : {fall:.6f} ;",
                  *_related(family)]
        energy = found.energy.get(pin, {})
        if energy:
            lines.append("      internal_power () {")
            for edge in EDGES:
                if edge in energy:
                    lines += _row(f"{edge}_power", f"yolk_input_energy_{len(found.energy_slews)}",
                                  found.energy_slews, energy[edge], 8)
            lines.append("      }")
        if pin == clear:
            for kind, values in (("recovery_rising", found.recovery), ("removal_rising", found.removal)):
                lines += ["      timing () {", f'        related_pin : "{clock}" ;', f"        timing_type : {kind} ;"]
                lines += _table("rise_constraint", constraint, found.clock_slews, found.clear_slews, values, 6, 8)
                lines.append("      }")
            lines += ["      timing () {", f'        related_pin : "{clear}" ;', "        timing_type : min_pulse_width ;",
                      *_row("fall_constraint", f"yolk_pulse_{len(found.clear_slews)}", found.clear_slews,
                            found.clear_low, 8), "      }"]
        if pin == clock:
            pulse = f"yolk_pulse_{len(found.clock_slews)}"
            lines += ["      timing () {", f'        related_pin : "{clock}" ;', "        timing_type : min_pulse_width ;",
                      *_row("rise_constraint", pulse, found.clock_slews, found.clock_high, 8),
                      *_row("fall_constraint", pulse, found.clock_slews, found.clock_low, 8), "      }"]
        lines.append("    }")

    lines += [f"    pin ({output}) {{", "      direction : output ;", f'      function : "{family.function[output]}" ;',
              *_related(family), f"      max_capacitance : {figures.max_capacitance:.6f} ;",
              f"      max_transition : {SLEW_LAST:.6f} ;"]
    for timing in figures.timings:
        lines += ["      timing () {", f'        related_pin : "{timing.pin}" ;',
                  f"        timing_sense : {timing.sense} ;", f"        timing_type : {timing.type} ;"]
        for edge in EDGES:
            if edge in timing.fine["delay"]:
                lines += _table(f"cell_{edge}", f"yolk_delay_{size}", figures.slews, figures.loads,
                                timing.fine["delay"][edge], 6, 8)
                lines += _table(f"{edge}_transition", f"yolk_delay_{size}", figures.slews, figures.loads,
                                timing.fine["slew"][edge], 6, 8)
        lines.append("      }")
    for timing in figures.timings:
        lines += ["      internal_power () {", f'        related_pin : "{timing.pin}" ;']
        for edge in EDGES:
            if edge in timing.fine["energy"]:
                lines += _table(f"{edge}_power", f"yolk_energy_{size}", figures.slews, figures.loads,
                                timing.fine["energy"][edge], 7, 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def _cell(cell, figures):
    family = FAMILIES[cell.family]
    if family.flop:
        return _flop_cell(cell, figures)
    lines = [f"  cell ({cell.name}) {{", f"    area : {figures.area:.6f} ;"]
    if family.transistors and len(figures.leakage) != 2 ** len(family.inputs):
        raise LibertyError(f"{cell.name}: {len(figures.leakage)} leakage states, where "
                           f"{len(family.inputs)} inputs give {2 ** len(family.inputs)}")
    if family.transistors:
        lines.append(f"    cell_leakage_power : {figures.cell_leakage:.6g} ;")
        for when, power in figures.leakage:
            lines += ["    leakage_power () {", f"      value : {power:.6g} ;"]
            if when:
                lines.append(f'      when : "{when}" ;')
            lines.append("    }")
    lines += _pg_pins(family)

    size = f"{len(figures.slews)}x{len(figures.loads)}"
    for pin in family.inputs:
        if pin not in figures.capacitance:
            raise LibertyError(f"{cell.name}: input {pin} has no measured capacitance")
        rise, fall = figures.capacitance[pin]["rise"], figures.capacitance[pin]["fall"]
        lines += [f"    pin ({pin}) {{", "      direction : input ;",
                  f"      max_transition : {SLEW_LAST:.6f} ;",
                  f"      capacitance : {(rise + fall) / 2:.6f} ;",
                  f"      rise_capacitance : {rise:.6f} ;",
                  f"      fall_capacitance : {fall:.6f} ;",
                  *_related(family), "    }"]
    for output in family.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output ;",
                  f'      function : "{family.function[output]}" ;', *_related(family)]
        timings = [timing for timing in figures.timings if timing.output == output]
        if bool(timings) != bool(family.inputs):
            raise LibertyError(f"{cell.name}: output {output} has {len(timings)} timing arcs "
                               f"and the cell {len(family.inputs)} inputs")
        if timings:
            lines += [f"      max_capacitance : {figures.max_capacitance:.6f} ;",
                      f"      max_transition : {SLEW_LAST:.6f} ;"]
        for timing in timings:
            lines += ["      timing () {", f'        related_pin : "{timing.pin}" ;',
                      f"        timing_sense : {timing.sense} ;", "        timing_type : combinational ;"]
            for edge in EDGES:
                lines += _table(f"cell_{edge}", f"yolk_delay_{size}", figures.slews, figures.loads,
                                timing.fine["delay"][edge], 6, 8)
                lines += _table(f"{edge}_transition", f"yolk_delay_{size}", figures.slews, figures.loads,
                                timing.fine["slew"][edge], 6, 8)
            lines.append("      }")
        for timing in timings:
            lines += ["      internal_power () {", f'        related_pin : "{timing.pin}" ;']
            for edge in EDGES:
                lines += _table(f"{edge}_power", f"yolk_energy_{size}", figures.slews, figures.loads,
                                timing.fine["energy"][edge], 7, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def text(corner, cells, figures):
    """The whole library of one corner. cells and figures are in the same order."""
    if [cell.name for cell in cells] != [found.name for found in figures]:
        raise LibertyError("cells and their figures are not in the same order")
    name = f"yolk_{corner.library}"
    lines = [
        f"/* {name} generated by yolk.characterise from build/extracted at {corner.name} */",
        f"library ({name}) {{",
        "  technology (cmos) ;",
        "  delay_model : table_lookup ;",
        '  time_unit : "1ns" ;',
        '  voltage_unit : "1V" ;',
        '  current_unit : "1mA" ;',
        '  pulling_resistance_unit : "1kohm" ;',
        '  leakage_power_unit : "1nW" ;',
        "  capacitive_load_unit (1, pf) ;",
        f"  nom_process : 1.0 ;",
        f"  nom_voltage : {corner.vdd:.2f} ;",
        f"  nom_temperature : {corner.temp:.1f} ;",
        f"  operating_conditions ({corner.library}) {{",
        "    process : 1.0 ;",
        f"    voltage : {corner.vdd:.2f} ;",
        f"    temperature : {corner.temp:.1f} ;",
        "  }",
        f"  default_operating_conditions : {corner.library} ;",
        THRESHOLDS.replace("    ", "  "),
        f"  default_max_transition : {SLEW_LAST:g} ;",
        "  default_input_pin_cap : 0.0 ;",
        "  default_output_pin_cap : 0.0 ;",
        "  default_inout_pin_cap : 0.0 ;",
        "  default_cell_leakage_power : 0.0 ;",
        f"  voltage_map (VPWR, {corner.vdd:.2f}) ;",
        "  voltage_map (VGND, 0.00) ;",
        f"  voltage_map (VPB, {corner.vdd:.2f}) ;",
        "  voltage_map (VNB, 0.00) ;",
        *_templates(figures),
        *_flop_templates(figures),
    ]
    for cell, found in zip(cells, figures):
        lines += _cell(cell, found)
    lines.append("}")
    return "\n".join(lines) + "\n"
