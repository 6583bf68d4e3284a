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

# cells that abc does not map onto, written out in full
SCAN_FLOP = """  cell ("sdfrtp") {
    area : 31.28;
    ff ("IQ", "IQ_N") {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pin ("CLK") {
      direction : "input";
    }
    pin ("D") {
      direction : "input";
    }
    pin ("RESET_B") {
      direction : "input";
    }
    pin ("SCD") {
      direction : "input";
    }
    pin ("SCE") {
      direction : "input";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
    test_cell () {
      ff ("IQ", "IQ_N") {
        clear : "!RESET_B";
        clocked_on : "CLK";
        next_state : "D";
      }
      pin ("CLK") {
        direction : "input";
      }
      pin ("D") {
        direction : "input";
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        signal_type : "test_scan_out";
      }
      pin ("RESET_B") {
        direction : "input";
      }
      pin ("SCD") {
        direction : "input";
        signal_type : "test_scan_in";
      }
      pin ("SCE") {
        direction : "input";
        signal_type : "test_scan_enable";
      }
    }
  }"""
THREE_STATE_BUFFER = """  cell ("ebufn") {
    area : 21.27;
    pin ("A") {
      direction : "input";
    }
    pin ("TE_B") {
      direction : "input";
    }
    pin ("Z") {
      direction : "output";
      function : "(A)";
      three_state : "(TE_B)";
    }
  }"""
WRITTEN = {"sdfrtp": SCAN_FLOP, "ebufn": THREE_STATE_BUFFER}

LIBRARIES = {
    "complete": ("every cell kind abc needs", ["inv", "buf", "nand2", "nor2", "nand4", "mux2i"]),
    "no_inverter": ("no inverter", ["buf", "nand2", "nor2", "nand4", "mux2i"]),
    "no_buffer": ("no buffer", ["inv", "nand2", "nor2", "nand4", "mux2i"]),
    "nand_only": ("a two-input NAND alone", ["nand2"]),
    "no_two_input": ("NANDs of three and four inputs, none of two", ["inv", "buf", "nand3", "nand4", "mux2i"]),
    "stored": ("every cell kind abc needs, a scan flip-flop and a three-state buffer",
               ["inv", "buf", "nand2", "nor2", "nand4", "mux2i", "sdfrtp", "ebufn"]),
    "three_state_buffer": ("a three-state buffer as its only buffer", ["inv", "nand2", "nor2", "nand4", "mux2i", "ebufn"]),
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
        if name in WRITTEN:
            lines.append(WRITTEN[name])
            continue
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
