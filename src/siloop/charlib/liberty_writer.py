"""Liberty text from characterisation records (SI units in, the kit's Liberty units out).

Units as the kit's files: 1 ns, 1 pF, 1 V, 1 uA, 1 kohm, leakage 1 pW; internal energy in
pJ (capacitive unit x voltage unit squared). Every table carries its own indices.

A flip-flop's clock pin carries, as the kit's sg13g2_dfrbpq_1 does, a ``min_pulse_width``
timing group (rise_constraint: the shortest high pulse, fall_constraint: the shortest low one,
over the clock's transition: ``mpw_constraint_template``) and one ``internal_power`` group per
(D, Q) state with the energy of each clock edge that leaves Q where it is (over the clock's
transition: ``passive_energy_template``; a scalar 0 where the edge changes Q, whose energy the
clock -> Q arc carries); its data pin one ``internal_power`` group per clock level.
"""

from __future__ import annotations

from siloop.charlib.boolexpr import to_liberty
from siloop.charlib.corners import Corner
from siloop.charlib.provenance import stamp
from siloop.charlib.thresholds import Thresholds

NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12


def _n(v: float) -> str:
    return f"{v:.6g}"


def _idx(vals, unit) -> str:
    return '"' + ", ".join(_n(v / unit) for v in vals) + '"'


def _table(kind: str, tmpl: str, i1, i2, vals, u1, u2, uv, ind: str) -> list[str]:
    rows = [", ".join(_n(v / uv) for v in row) for row in vals]
    out = [f"{ind}{kind} ({tmpl}) {{", f"{ind}  index_1 ({_idx(i1, u1)});", f"{ind}  index_2 ({_idx(i2, u2)});",
           f"{ind}  values ( \\"]
    out += [f'{ind}    "{r}"' + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
    out += [f"{ind}  );", f"{ind}}}"]
    return out


def _row(kind: str, tmpl: str, i1, vals, u1, uv, ind: str) -> list[str]:
    """A one-variable table (or a scalar 0 where ``vals`` is None)."""
    if vals is None:
        return [f"{ind}{kind} (scalar) {{", f'{ind}  values ( \\', f'{ind}    "0" \\', f"{ind}  );", f"{ind}}}"]
    row = ", ".join(_n(v / uv) for v in vals)
    return [f"{ind}{kind} ({tmpl}) {{", f"{ind}  index_1 ({_idx(i1, u1)});", f"{ind}  values ( \\",
            f'{ind}    "{row}" \\', f"{ind}  );", f"{ind}}}"]


def _passive(rec: dict, pin: str) -> list[str]:
    """The pin's internal_power groups with the flip-flop's output held (one per state)."""
    L = []
    for when, ent in rec.get("passive_power", {}).get(pin, {}).items():
        L += ["      internal_power () {", f'        when : "{when}";']
        for k in ("rise_power", "fall_power"):
            L += _row(k, "passive_energy_template", rec["grid"]["slews"], ent[k], NS, PJ, "        ")
        L.append("      }")
    return L


def _min_pulse_width(rec: dict, clk: str, rising: bool) -> list[str]:
    """The clock pin's min_pulse_width group (rise_constraint: high pulse; fall: low pulse)."""
    mpw = rec.get("min_pulse_width") or {}
    if not mpw:
        return []
    high, low = ("active", "inactive") if rising else ("inactive", "active")
    L = ["      timing () {", f'        related_pin : "{clk}";', "        timing_type : min_pulse_width;"]
    for k, level in (("rise_constraint", high), ("fall_constraint", low)):
        L += _row(k, "mpw_constraint_template", rec["cgrid"], mpw[level], NS, NS, "        ")
    return L + ["      }"]


def library_name(corner: Corner) -> str:
    return f"siloop_{corner.lib_tag}"


def header(corner: Corner, thr: Thresholds, grid_slews, grid_loads, cslews) -> list[str]:
    name = library_name(corner)
    L = [f"library ({name}) {{",
         '  comment : "siloop upset-tolerant cells for IHP SG13G2; characterised by siloop lib '
         '(ngspice, Magic R+C extraction, every capacitor once)";',
         "  delay_model : table_lookup;",
         "  technology (cmos);",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1pW";',
         "  capacitive_load_unit (1, pf);"]
    L += [f"  {k} : {_n(v)};" for k, v in thr.liberty_attrs()]
    L += ["  nom_process : 1;", f"  nom_temperature : {_n(corner.temp)};", f"  nom_voltage : {_n(corner.vdd)};",
          f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {_n(corner.temp)};",
          f"    voltage : {_n(corner.vdd)};", "  }", f"  default_operating_conditions : {name};",
          "  default_max_transition : " + _n(max(grid_slews) / NS) + ";",
          "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", "  default_inout_pin_cap : 0;",
          "  default_leakage_power_density : 0;", "  default_cell_leakage_power : 0;",
          "  default_fanout_load : 1;",
          "  lu_table_template (delay_template) {", "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;",
          f"    index_1 ({_idx(grid_slews, NS)});", f"    index_2 ({_idx(grid_loads, PF)});", "  }",
          "  power_lut_template (energy_template) {", "    variable_1 : input_transition_time;",
          "    variable_2 : total_output_net_capacitance;",
          f"    index_1 ({_idx(grid_slews, NS)});", f"    index_2 ({_idx(grid_loads, PF)});", "  }",
          "  lu_table_template (constraint_template) {", "    variable_1 : constrained_pin_transition;",
          "    variable_2 : related_pin_transition;",
          f"    index_1 ({_idx(cslews, NS)});", f"    index_2 ({_idx(cslews, NS)});", "  }",
          "  power_lut_template (passive_energy_template) {", "    variable_1 : input_transition_time;",
          f"    index_1 ({_idx(grid_slews, NS)});", "  }",
          "  lu_table_template (mpw_constraint_template) {", "    variable_1 : constrained_pin_transition;",
          f"    index_1 ({_idx(cslews, NS)});", "  }"]
    return L


_DELAY_KEYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def cell(rec: dict) -> list[str]:
    slews, loads = rec["grid"]["slews"], rec["grid"]["loads"]
    L = [f"  cell ({rec['cell']}) {{", f"    area : {_n(rec['area'])};"]
    leak = rec["leakage"]
    if leak:
        L.append(f"    cell_leakage_power : {_n(sum(p for _, p in leak) / len(leak) / PW)};")
        for when, p in leak:
            if when:
                L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {_n(p / PW)};", "    }"]
    ff = rec.get("ff")
    if ff:
        L += [f"    ff ({ff['iq']}, {ff['iqn']}) {{", f'      clocked_on : "{ff["clocked_on"]}";',
              f'      next_state : "{ff["next_state"]}";']
        if ff.get("clear"):
            L.append(f'      clear : "{ff["clear"]}";')
        if ff.get("preset"):
            L.append(f'      preset : "{ff["preset"]}";')
        L.append("    }")
    for out in rec["outputs"]:
        f = rec["functions"][out]
        L += [f"    pin ({out}) {{", '      direction : "output";',
              f'      function : "{to_liberty(f) if not ff or f not in (ff["iq"], ff["iqn"]) else f}";']
        if out in rec["three_state"]:
            L.append(f'      three_state : "{to_liberty(rec["three_state"][out])}";')
        L.append(f"      max_capacitance : {_n(max(loads) / PF)};")
        arcs = [a for a in rec["arcs"] if a["out"] == out]
        for a in arcs:
            L += ["      timing () {", f'        related_pin : "{a["pin"]}";',
                  f"        timing_sense : {a['sense']};", f"        timing_type : {a['type']};"]
            if a["when"]:
                L += [f'        when : "{a["when"]}";', f'        sdf_cond : "{_sdf(a["when"])}";']
            for k in _DELAY_KEYS:
                if k in a["tables"]:
                    L += _table(k, "delay_template", slews, loads, a["tables"][k], NS, PF, NS, "        ")
            L.append("      }")
        for a in arcs:
            pw = [k for k in ("rise_power", "fall_power") if k in a["tables"]]
            if not pw:
                continue
            L += ["      internal_power () {", f'        related_pin : "{a["pin"]}";']
            if a["when"]:
                L.append(f'        when : "{a["when"]}";')
            for k in pw:
                L += _table(k, "energy_template", slews, loads, a["tables"][k], NS, PF, PJ, "        ")
            L.append("      }")
        L.append("    }")
    for pin in rec["inputs"]:
        caps = rec["pin_caps"][pin]
        (cr, rlo, rhi), (cf, flo, fhi) = caps["rise"], caps["fall"]
        L += [f"    pin ({pin}) {{", '      direction : "input";']
        if pin in rec["clock_pins"]:
            L.append("      clock : true;")
        clocks = ff and pin == ff["clocked_on"].lstrip("!")
        if ff and pin == ff["next_state"].lstrip("!"):
            L.append('      nextstate_type : "data";')
        L += [f"      max_transition : {_n(max(slews) / NS)};",
              f"      capacitance : {_n((cr + cf) / 2 / PF)};",
              f"      rise_capacitance : {_n(cr / PF)};",
              f"      rise_capacitance_range ({_n(rlo / PF)}, {_n(rhi / PF)});",
              f"      fall_capacitance : {_n(cf / PF)};",
              f"      fall_capacitance_range ({_n(flo / PF)}, {_n(fhi / PF)});"]
        if clocks:
            L += _min_pulse_width(rec, pin, not ff["clocked_on"].startswith("!"))
        if ff and pin == ff["next_state"].lstrip("!") and rec["constraints"]:
            clk = ff["clocked_on"].lstrip("!")
            edge = "falling" if ff["clocked_on"].startswith("!") else "rising"
            cs = rec["cgrid"]
            for kind in ("setup", "hold"):
                t = rec["constraints"].get(kind)
                if not t:
                    continue
                L += ["      timing () {", f'        related_pin : "{clk}";', f"        timing_type : {kind}_{edge};"]
                for d in ("rise", "fall"):
                    L += _table(f"{d}_constraint", "constraint_template", cs, cs, t[d], NS, NS, NS, "        ")
                L.append("      }")
        if ff:
            L += _passive(rec, pin)
        L.append("    }")
    L.append("  }")
    return stamp(L, rec.get("key", ""))


def _sdf(when: str) -> str:
    terms = [t.strip() for t in when.split("&")]
    return " && ".join(f"{t[1:]} == 1'b0" if t.startswith("!") else f"{t} == 1'b1" for t in terms)


def head_text(corner: Corner, thr: Thresholds, slews, loads, cslews) -> str:
    """The file's text before its first cell group (the templates take the first cell's grid)."""
    return "\n".join(header(corner, thr, slews, loads, cslews)) + "\n"


def library(corner: Corner, thr: Thresholds, recs: list[dict]) -> str:
    g = recs[0]["grid"] if recs else {"slews": [1e-11], "loads": [1e-15]}
    cs = next((r["cgrid"] for r in recs if r.get("cgrid")), [1e-11])
    L = []
    for r in recs:
        L += cell(r)
    L.append("}")
    return head_text(corner, thr, g["slews"], g["loads"], cs) + "\n".join(L) + "\n"
