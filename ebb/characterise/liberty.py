from pathlib import Path

import numpy as np

from . import measure, tables

TIME, CAPACITANCE, ENERGY, POWER = 1e-9, 1e-12, 1e-12, 1e-9   # ns, pF, pJ, nW


def number(value):
    return f"{value:.6g}"


def row(values, scale):
    return '"' + ", ".join(number(value / scale) for value in values) + '"'


def when(state):
    return " & ".join(pin if level else f"!{pin}" for pin, level in state.items())


def header(name, corner, slews, loads, backup=()):
    lines = [
        f"library ({name}) {{",
        '  technology (cmos);',
        '  delay_model : table_lookup;',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        '  capacitive_load_unit (1, pf);',
        f"  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f'  voltage_map (VDD, {number(corner.vdd)});',
        '  voltage_map (VSS, 0);',
        *(f"  voltage_map ({port}, {number(corner.vdd)});" for port in backup),
        f"  operating_conditions ({corner.name}) {{",
        f"    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  input_threshold_pct_rise : {measure.DELAY * 100:g};",
        f"  input_threshold_pct_fall : {measure.DELAY * 100:g};",
        f"  output_threshold_pct_rise : {measure.DELAY * 100:g};",
        f"  output_threshold_pct_fall : {measure.DELAY * 100:g};",
        f"  slew_lower_threshold_pct_rise : {measure.SLEW_LOW * 100:g};",
        f"  slew_lower_threshold_pct_fall : {measure.SLEW_LOW * 100:g};",
        f"  slew_upper_threshold_pct_rise : {measure.SLEW_HIGH * 100:g};",
        f"  slew_upper_threshold_pct_fall : {measure.SLEW_HIGH * 100:g};",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(max(slews) / TIME)};",
    ]
    return lines


def templates(slews, drives, constraint_slews=()):
    """One delay and one power template for each drive's loads, and those of registers where there are any."""
    lines = []
    for drive, loads in sorted(drives.items()):
        for kind, form in (("lu_table_template", "delay"), ("power_lut_template", "energy")):
            lines += [f"  {kind} ({form}_x{drive}) {{",
                      "    variable_1 : input_net_transition;" if form == "delay" else "    variable_1 : input_transition_time;",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({row(slews, TIME)});",
                      f"    index_2 ({row(loads, CAPACITANCE)});",
                      "  }"]
    if constraint_slews:
        lines += ["  lu_table_template (constraint) {", "    variable_1 : related_pin_transition;",
                  "    variable_2 : constrained_pin_transition;", f"    index_1 ({row(constraint_slews, TIME)});",
                  f"    index_2 ({row(constraint_slews, TIME)});", "  }",
                  "  lu_table_template (pulse) {", "    variable_1 : related_pin_transition;",
                  f"    index_1 ({row(constraint_slews, TIME)});", "  }",
                  "  power_lut_template (energy_input) {", "    variable_1 : input_transition_time;",
                  f"    index_1 ({row(slews, TIME)});", "  }"]
    return lines


def table(kind, template, result, values, scale, first=None, second=None, second_scale=CAPACITANCE):
    """A table group; index_1 and index_2 default to the result's slews and loads, and a 1-D table has no second."""
    first = result.slews if first is None else first
    second = result.loads if second is None else second
    values = np.asarray(values)
    lines = [f"        {kind} ({template}) {{", f"          index_1 ({row(first, TIME)});"]
    if values.ndim == 1:
        return lines + [f"          values ({row(values, scale)});", "        }"]
    lines += [f"          index_2 ({row(second, second_scale)});", "          values ( \\"]
    lines += [f"            {row(line, scale)}" + (", \\" if index < len(values) - 1 else " \\")
              for index, line in enumerate(values)]
    return lines + ["          );", "        }"]


def state_table(cell):
    """A retention register as a state table of IQ and the balloon BAL, since OpenSTA cannot read an ff whose clear and
    preset name a latch's state. SAVE copies IQ into BAL, and RESTORE copies BAL into IQ while the clock is low.

    SAVE and RESTORE high together keep IQ and BAL where they agree already. Where they differ, the two
    controls rose together and the cell races, so both are unknown.
    """
    clock, data, save, restore = cell.clock, cell.data, cell.save, cell.restore
    rows = ["R H L L : - - : H N", "R L L L : - - : L N", "R H H L : - - : H H", "R L H L : - - : L L",
            "~R - L L : - - : N N", "~R - H L : L - : L L", "~R - H L : H - : H H",
            "L - L H : - L : L N", "L - L H : - H : H N",
            "L - H H : L L : N N", "L - H H : H H : N N", "L - H H : L H : X X", "L - H H : H L : X X"]
    table = ", \\\n".join(("" if at == 0 else " " * 15) + row for at, row in enumerate(rows))
    return [f'    statetable ("{clock} {data} {save} {restore}", "IQ BAL") {{', f'      table : "{table}";', "    }"]


def cell_group(result, area):
    cell = result.cell
    template = f"x{cell.drive}"
    leakage = [watts for _, watts in result.leakage]
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};",
             f"    cell_leakage_power : {number(np.mean(leakage) / POWER)};"]
    if cell.inputs:
        for state, watts in result.leakage:
            lines += ["    leakage_power () {", f'      when : "{when(state)}";', f"      value : {number(watts / POWER)};", "    }"]
    lines += [f'    retention_cell : "{cell.retention}";'] * bool(cell.retention)
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for port in cell.backup:
        lines += [f"    pg_pin ({port}) {{", "      pg_type : backup_power;", f"      voltage_name : {port};", "    }"]

    if cell.retention:
        lines += state_table(cell)
    elif cell.sequential:
        lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{cell.clock}";', f'      next_state : "{cell.next_state}";', "    }"]

    # INPUTS
    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]["rise"], result.capacitance[pin]["fall"]
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        lines += ["      clock : true;"] * (pin == cell.clock)
        lines += [f"      capacitance : {number((rise + fall) / 2 / CAPACITANCE)};",
                  f"      rise_capacitance : {number(rise / CAPACITANCE)};",
                  f"      fall_capacitance : {number(fall / CAPACITANCE)};",
                  f"      max_transition : {number(max(result.slews) / TIME)};",
                  f"      related_power_pin : {cell.backup[0] if pin == cell.save else 'VDD'};", "      related_ground_pin : VSS;"]
        lines += [f'      retention_pin ({role}, "0");' for role, name in (("save", cell.save), ("restore", cell.restore)) if pin == name]
        for state, energies in result.input_energy.get(pin, []):
            lines += ["      internal_power () {"] + [f'        when : "{state}";'] * bool(state)
            lines += table("rise_power", "energy_input", result, energies["rise"], ENERGY)
            lines += table("fall_power", "energy_input", result, energies["fall"], ENERGY)
            lines.append("      }")
        for constraint in result.constraints:
            if constraint.pin != pin:
                continue
            # A recovery, a removal or a control's pulse width has the table of one edge only.
            edges = [edge for edge in tables.EDGES if edge in constraint.values]
            if not edges or len(edges) != len(constraint.values):
                raise tables.CharacteriseError(f"{cell.name}: the {constraint.kind} check of {pin} against {constraint.related} "
                                               f"needs rise or fall tables, not {sorted(constraint.values)}")
            shape = "constraint" if constraint.constrained else "pulse"
            lines += ["      timing () {", f'        related_pin : "{constraint.related}";', f"        timing_type : {constraint.kind};"]
            for edge in edges:
                lines += table(f"{edge}_constraint", shape, result, constraint.values[edge], TIME,
                               constraint.slews, constraint.constrained, TIME)
            lines.append("      }")
        lines.append("    }")

    # OUTPUTS
    for pin in cell.outputs:
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{cell.functions[pin]}";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        lines += ['      power_down_function : "!VDD + VSS";'] * bool(cell.retention)
        timings = [timing for timing in result.timing if timing.pin == pin]
        if timings:
            lines.append(f"      max_capacitance : {number(max(result.loads) / CAPACITANCE)};")
        for timing in timings:
            lines += ["      timing () {", f'        related_pin : "{timing.related}";',
                      f"        timing_sense : {timing.sense};", f"        timing_type : {timing.kind};"]
            lines += [f'        when : "{timing.when}";'] * bool(timing.when)
            # A combinational_rise or combinational_fall arc has the tables of its own edge only.
            edges = [edge for edge in ("rise", "fall") if edge in timing.delay]
            for edge in edges:
                lines += table(f"cell_{edge}", f"delay_{template}", result, timing.delay[edge], TIME)
                lines += table(f"{edge}_transition", f"delay_{template}", result, timing.transition[edge], TIME)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{timing.related}";']
            lines += [f'        when : "{timing.when}";'] * bool(timing.when)
            for edge in edges:
                lines += table(f"{edge}_power", f"energy_{template}", result, timing.energy[edge], ENERGY)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def write(path, name, corner, results, areas, generator, sources=None):
    """Write one library; results are in the order the cells appear, and sources name each cell's netlist and its digest."""
    slews = results[0].slews
    drives = {result.cell.drive: result.loads for result in results}
    constraint_slews = next((constraint.slews for result in results for constraint in result.constraints), ())
    lines = [f"/* Written by {generator}; do not edit. */"]
    lines += [f"/* {cell} from {netlist}, sha256 {digest} */" for cell, (netlist, digest) in (sources or {}).items()]
    backup = sorted({port for result in results for port in result.cell.backup})
    lines += [*header(name, corner, slews, list(drives.values())[0], backup),
             *templates(slews, drives, constraint_slews)]
    for result in results:
        lines += cell_group(result, areas[result.cell.name])
    lines.append("}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
