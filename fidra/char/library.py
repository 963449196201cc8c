import re
import statistics
from pathlib import Path

from fidra.char.constraints import CONSTRAINT_SLEWS
from fidra.char.simulate import LOADS, SLEWS, CharError

# Input charge is taken at the second slew and the lightest load.
CAPACITANCE_POINT = (SLEWS[1], LOADS[0])
MAX_TRANSITION = SLEWS[-1]
MAX_CAPACITANCE = LOADS[-1]
EDGES = {1: "rise", 0: "fall"}


# FIGURES

def number(value):
    return f"{value:.5g}"


def row(values):
    return ", ".join(number(value) for value in values)


def area(lef, cell):
    path = Path(lef)
    if not path.is_file():
        raise CharError(f"the LEF {path} is missing")
    found = re.search(rf"^MACRO\s+{re.escape(cell)}\b.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M | re.S)
    if not found:
        raise CharError(f"{path} gives no SIZE for {cell}")
    return float(found.group(1)) * float(found.group(2))


def slowest(results):
    """The result of the side state with the longest delay; ties keep the first side."""
    if not results:
        raise CharError("no side state was measured")
    return max(results, key=lambda result: result["delay"])


def tables(trials, pin, output, edge):
    """{figure: 5 by 5 values} of one arc and output edge, each point from its slowest side state."""
    found = {}
    for trial in trials:
        for event_edge, result in trial.results["events"].items():
            event = trial.measured_event(event_edge)
            if (event.pin, event.output, event_edge) == (pin, output, edge):
                found.setdefault((trial.slew, trial.load), []).append(result)
    if not found:
        return None
    missing = [(slew, load) for slew in SLEWS for load in LOADS if (slew, load) not in found]
    if missing:
        raise CharError(f"the arc {pin} to {output} {EDGES[edge]} has no result at slew {missing[0][0]:g} ns, load {missing[0][1]:g} pF")
    chosen = {point: slowest(results) for point, results in found.items()}
    return {figure: [[chosen[slew, load][figure] for load in LOADS] for slew in SLEWS] for figure in ("delay", "transition", "energy")}


def capacitances(trials, pin):
    """Rise and fall input capacitance of a pin, as charge over swing at the capacitance point."""
    charges = {1: [], 0: []}
    for trial in trials:
        if (trial.slew, trial.load) != CAPACITANCE_POINT:
            continue
        for moved, level, farads in trial.results["charges"]:
            if moved == pin:
                charges[level].append(farads)
    if not charges[1] or not charges[0]:
        raise CharError(f"no input charge of {pin} was measured at slew {CAPACITANCE_POINT[0]:g} ns, load {CAPACITANCE_POINT[1]:g} pF")
    return statistics.fmean(charges[1]), statistics.fmean(charges[0])


def quiet_energy(trials, pin):
    """{edge: energy at each slew} of the pin's moves that switch no output, each the mean of its moves at that slew."""
    found = {1: {}, 0: {}}
    for trial in trials:
        for move in trial.results.get("quiet", []):
            if move["pin"] == pin:
                found[move["edge"]].setdefault(trial.slew, []).append(move["energy"])
    for edge, values in found.items():
        missing = [slew for slew in SLEWS if slew not in values]
        if missing:
            raise CharError(f"no {EDGES[edge]} of {pin} that switches no output was measured at slew {missing[0]:g} ns")
    return {edge: [statistics.fmean(values[slew]) for slew in SLEWS] for edge, values in found.items()}


def limit_tables(limits, kind):
    """{edge: 3 by 3 values} of setup or hold, a row for each clock slew and a column for each data slew."""
    try:
        return {edge: [[limits[kind, edge, clock, data] for data in CONSTRAINT_SLEWS] for clock in CONSTRAINT_SLEWS] for edge in (1, 0)}
    except KeyError as error:
        raise CharError(f"no {kind} was found for D {EDGES[error.args[0][1]]} at CLK slew {error.args[0][2]:g} ns, "
                        f"D slew {error.args[0][3]:g} ns") from None


def pulse_tables(limits):
    """{"high": values, "low": values} over the clock slews, each the longer of the pulses that store 1 and 0."""
    try:
        return {kind: [max(limits[kind, edge, clock, CONSTRAINT_SLEWS[0]] for edge in (1, 0)) for clock in CONSTRAINT_SLEWS]
                for kind in ("high", "low")}
    except KeyError as error:
        raise CharError(f"no {error.args[0][0]} pulse width was found at CLK slew {error.args[0][2]:g} ns") from None


def when(description, vector, state):
    levels = dict(zip(description.inputs, vector))
    if description.statetable or description.ff:
        levels |= description.shown(vector, state)
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


# LIBERTY

def header(corner, name):
    rails = [
        f"library ({name}) {{",
        '  comment : "Written by python -m fidra.char from ngspice runs on the netlists of signoff extract";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(MAX_TRANSITION)};",
        "  in_place_swap_mode : match_footprint;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(SLEWS)}");',
        f'    index_2 ("{row(LOADS)}");',
        "  }",
        "  power_lut_template (energy_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(SLEWS)}");',
        f'    index_2 ("{row(LOADS)}");',
        "  }",
        "  power_lut_template (energy_slew_5) {",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{row(SLEWS)}");',
        "  }",
        "  lu_table_template (constraint_3x3) {",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f'    index_1 ("{row(CONSTRAINT_SLEWS)}");',
        f'    index_2 ("{row(CONSTRAINT_SLEWS)}");',
        "  }",
        "  lu_table_template (pulse_3) {",
        "    variable_1 : related_pin_transition;",
        f'    index_1 ("{row(CONSTRAINT_SLEWS)}");',
        "  }",
    ]
    return rails


def table(kind, template, values, scale, indent, indices=(SLEWS, LOADS)):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"] + [f'{pad}  index_{at} ("{row(index)}");' for at, index in enumerate(indices, 1)]
    if len(indices) == 1:
        return lines + [f'{pad}  values ("{row(value * scale for value in values)}");', f"{pad}}}"]
    lines += [f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row(value * scale for value in values[at])}"' + (", \\" if at < len(values) - 1 else " \\") for at in range(len(values))]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def filler(name, size):
    return [f"  cell ({name}) {{", f"    area : {number(size)};", "    cell_leakage_power : 0;", "    dont_touch : true;",
            "    dont_use : true;", "    is_filler_cell : true;", "  }"]


def cell(description, size, trials, leakage, senses, limits=None):
    name = description.name
    lines = [f"  cell ({name}) {{", f"    area : {number(size)};"]

    # LEAKAGE
    if not leakage:
        raise CharError(f"{name} has no leakage state")
    lines.append(f"    cell_leakage_power : {number(statistics.fmean(watts for _, _, watts in leakage) * 1e12)};")
    for vector, state, watts in leakage:
        lines += ["    leakage_power () {", f"      value : {number(watts * 1e12)};", f'      when : "{when(description, vector, state)}";', "    }"]

    # STATE
    if description.statetable:
        table_text = description.statetable
        lines += [f'    statetable ("{" ".join(table_text.inputs)}", "{table_text.node}") {{', f'      table : "{table_text.text()}";', "    }"]

    flop = description.ff
    if flop:
        if not limits:
            raise CharError(f"{name} is a flip-flop and no setup, hold or pulse width was found")
        lines += [f"    ff ({flop.node}, {flop.node}N) {{", f'      clocked_on : "{flop.clocked_on}";', f'      next_state : "{flop.next_state}";', "    }"]

    # INPUTS
    for pin in description.inputs:
        rise, fall = capacitances(trials, pin)
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if flop and pin == flop.clocked_on:
            lines.append("      clock : true;")
        elif flop:
            lines.append("      nextstate_type : data;")
        lines += [f"      capacitance : {number((rise + fall) / 2 * 1e12)};", f"      rise_capacitance : {number(rise * 1e12)};",
                  f"      fall_capacitance : {number(fall * 1e12)};", f"      max_transition : {number(MAX_TRANSITION)};"]
        if flop:
            lines += flop_pin(flop, pin, trials, limits)
        lines.append("    }")

    # OUTPUTS
    for output in description.outputs:
        key = "state_function" if description.statetable else "function"
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      {key} : "{description.functions[output]}";',
                  f"      max_capacitance : {number(MAX_CAPACITANCE)};"]
        powers = []
        for pin in description.inputs:
            found = {edge: tables(trials, pin, output, edge) for edge in (1, 0)}
            if not any(found.values()):
                continue
            kind = "rising_edge" if flop else "combinational"
            lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {senses[pin, output]};",
                      f"        timing_type : {kind};"]
            for edge in (1, 0):
                if found[edge]:
                    lines += table(f"cell_{EDGES[edge]}", "delay_5x5", found[edge]["delay"], 1e9, 8)
                    lines += table(f"{EDGES[edge]}_transition", "delay_5x5", found[edge]["transition"], 1e9, 8)
            lines.append("      }")
            powers += ["      internal_power () {", f'        related_pin : "{pin}";']
            for edge in (1, 0):
                if found[edge]:
                    powers += table(f"{EDGES[edge]}_power", "energy_5x5", found[edge]["energy"], 1e12, 8)
            powers.append("      }")
        lines += powers + ["    }"]
    lines.append("  }")
    return lines


def flop_pin(flop, pin, trials, limits):
    """A flip-flop input's constraints and the energy of its moves that switch no output."""
    lines = []
    if pin == flop.clocked_on:
        widths = pulse_tables(limits)
        lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        lines += table("rise_constraint", "pulse_3", widths["high"], 1e9, 8, (CONSTRAINT_SLEWS,))
        lines += table("fall_constraint", "pulse_3", widths["low"], 1e9, 8, (CONSTRAINT_SLEWS,))
        lines.append("      }")
    else:
        for kind in ("setup", "hold"):
            found = limit_tables(limits, kind)
            lines += ["      timing () {", f'        related_pin : "{flop.clocked_on}";', f"        timing_type : {kind}_rising;"]
            for edge in (1, 0):
                lines += table(f"{EDGES[edge]}_constraint", "constraint_3x3", found[edge], 1e9, 8, (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS))
            lines.append("      }")
    energy = quiet_energy(trials, pin)
    lines.append("      internal_power () {")
    for edge in (1, 0):
        lines += table(f"{EDGES[edge]}_power", "energy_slew_5", energy[edge], 1e12, 8, (SLEWS,))
    return lines + ["      }"]


def write(corner, name, cells):
    """The Liberty text of one corner; cells are (description, area, trials, leakage, senses, limits), or (name, area) for
    fill. limits are a flip-flop's {(kind, edge, clock slew, data slew): seconds}, and None for other cells."""
    lines = header(corner, name)
    for entry in cells:
        lines += filler(*entry) if len(entry) == 2 else cell(*entry)
    lines.append("}")
    return "\n".join(lines) + "\n"
