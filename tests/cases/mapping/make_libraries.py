"""Writes the small Liberty files of the mapping tests; run it in this folder."""
from pathlib import Path

# name: (inputs, function, area); the areas are made up, only their order steers abc
CELLS = {
    "inv": ("A", "!A", 1.25),
    "buf": ("A", "A", 1.5),
    "nand2": ("A B", "!(A&B)", 1.5),
    "nor2": ("A B", "!(A|B)", 1.5),
    "nand3": ("A B C", "!(A&B&C)", 2.0),
    "nand4": ("A B C D", "!(A&B&C&D)", 2.5),
    "mux2i": ("A0 A1 S", "(!A0&!S) | (!A1&S)", 2.75),
}

LIBRARIES = {
    "complete": ("every cell kind abc needs", ["inv", "buf", "nand2", "nor2", "nand4", "mux2i"]),
    "no_inverter": ("no inverter", ["buf", "nand2", "nor2", "nand4", "mux2i"]),
    "no_buffer": ("no buffer", ["inv", "nand2", "nor2", "nand4", "mux2i"]),
    "nand_only": ("a two-input NAND alone", ["nand2"]),
    "no_two_input": ("NANDs of three and four inputs, none of two", ["inv", "buf", "nand3", "nand4", "mux2i"]),
}


def library(title, names):
    lines = [f"/* Written by tests/cases/mapping/make_libraries.py: mapping test library with {title} */",
             'library ("mapping_case") {',
             '  delay_model : "table_lookup";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1mA";',
             '  leakage_power_unit : "1nW";',
             '  capacitive_load_unit (1, "pf");']
    for name in names:
        inputs, function, area = CELLS[name]
        lines += [f'  cell ("{name}") {{', f"    area : {area:g};"]
        for pin in inputs.split():
            lines += [f'    pin ("{pin}") {{', '      direction : "input";', "    }"]
        lines += ['    pin ("Y") {', '      direction : "output";', f'      function : "{function}";', "    }", "  }"]
    lines.append("}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name, (title, names) in LIBRARIES.items():
        Path(f"{name}.lib").write_text(library(title, names))
