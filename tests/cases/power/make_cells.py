"""Writes ebufn_8.lib and sdfrtp_4.lib of the power tests; run it in this folder."""
import itertools
from pathlib import Path

# The header is the nand2 case's, so that every case merges with every other.
HEADER = Path("nand2_1.lib").read_text().split('  cell ("')[0].rstrip("\n").splitlines()
NOTE = "    /* Written by tests/cases/power/make_cells.py, with made-up leakage values and capacitances */"

SUPPLIES = [
    '    pg_pin ("VPWR") {', '      pg_type : "primary_power";', '      voltage_name : "VPWR";',
    '      related_bias_pin : "VPB";', "    }",
    '    pg_pin ("VGND") {', '      pg_type : "primary_ground";', '      voltage_name : "VGND";',
    '      related_bias_pin : "VNB";', "    }",
    '    pg_pin ("VPB") {', '      pg_type : "nwell";', '      voltage_name : "VPB";',
    '      physical_connection : "device_layer";', "    }",
    '    pg_pin ("VNB") {', '      pg_type : "pwell";', '      voltage_name : "VNB";',
    '      physical_connection : "device_layer";', "    }",
]


def when_string(pins, levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(pins, levels))


def input_pin(name, capacitance):
    return [f'    pin ("{name}") {{', '      direction : "input";', f"      capacitance : {capacitance:g};",
            f"      rise_capacitance : {capacitance + 0.0001:g};", f"      fall_capacitance : {capacitance - 0.0001:g};",
            '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }"]


def output_pin(name, function, three_state=None):
    lines = [f'    pin ("{name}") {{', '      direction : "output";', f'      function : "{function}";']
    if three_state:
        lines.append(f'      three_state : "{three_state}";')
    return lines + ['      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }"]


def leakage_groups(states):
    lines = []
    for when, value in states:
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {value:g};",
                  '      related_pg_pin : "VPWR";', "    }"]
    return lines


def cell(name, area, states, body):
    mean = sum(value for _, value in states) / len(states)
    return ([f'  cell ("sky130_fd_sc_hd__{name}") {{', NOTE, f"    area : {area:g};",
             f"    cell_leakage_power : {mean:.6g};"]
            + SUPPLIES + body + leakage_groups(states) + ["  }"])


def ebufn():
    values = {(0, 0): 0.0213, (0, 1): 0.0087, (1, 0): 0.0466, (1, 1): 0.0152}
    states = [(when_string(["A", "TE_B"], levels), values[levels]) for levels in itertools.product((0, 1), repeat=2)]
    body = input_pin("A", 0.0024) + input_pin("TE_B", 0.0061) + output_pin("Z", "(A)", "(TE_B)")
    return cell("ebufn_8", 21.2704, states, body)


def sdfrtp():
    inputs = ["CLK", "D", "RESET_B", "SCD", "SCE"]
    stored = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, levels))

        # the clear holds Q at 0, so only Q=0 is a state while RESET_B is low
        for q in (0, 1) if vector["RESET_B"] else (0,):
            stored.append(when_string(inputs + ["Q"], list(levels) + [q]))

    # 29 and 48 share no factor, so every state gets its own value
    states = [(when, 0.0100 + 0.0010 * ((index * 29) % len(stored))) for index, when in enumerate(stored)]
    flop = ['    ff ("IQ", "IQ_N") {', '      clear : "!RESET_B";', '      clocked_on : "CLK";',
            '      next_state : "(D&!SCE) | (SCD&SCE)";', "    }"]
    pins = [input_pin(name, capacitance) for name, capacitance
            in zip(inputs, (0.0018, 0.0017, 0.0033, 0.0019, 0.0035))]
    test_cell = ["    test_cell () {",
                 '      ff ("IQ", "IQ_N") {', '        clear : "!RESET_B";', '        clocked_on : "CLK";',
                 '        next_state : "D";', "      }",
                 '      pin ("CLK") {', '        direction : "input";', "      }",
                 '      pin ("D") {', '        direction : "input";', "      }",
                 '      pin ("Q") {', '        direction : "output";', '        function : "IQ";',
                 '        signal_type : "test_scan_out";', "      }",
                 '      pin ("RESET_B") {', '        direction : "input";', "      }",
                 '      pin ("SCD") {', '        direction : "input";', '        signal_type : "test_scan_in";', "      }",
                 '      pin ("SCE") {', '        direction : "input";', '        signal_type : "test_scan_enable";',
                 "      }",
                 "    }"]
    body = flop + sum(pins, []) + output_pin("Q", "IQ") + test_cell
    return cell("sdfrtp_4", 31.2800, states, body)


if __name__ == "__main__":
    for name, lines in (("ebufn_8", ebufn()), ("sdfrtp_4", sdfrtp())):
        Path(f"{name}.lib").write_text("\n".join(HEADER + lines + ["}"]) + "\n")
