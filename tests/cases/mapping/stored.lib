/* Written by tests/cases/mapping/make_libraries.py: mapping test library with every cell kind abc needs, a scan flip-flop and a three-state buffer */
library ("mapping_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  cell ("inv") {
    area : 1.25;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
  cell ("buf") {
    area : 1.5;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "A";
    }
  }
  cell ("nand2") {
    area : 1.5;
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell ("nor2") {
    area : 1.5;
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A|B)";
    }
  }
  cell ("nand4") {
    area : 2.5;
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("C") {
      direction : "input";
    }
    pin ("D") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B&C&D)";
    }
  }
  cell ("mux2i") {
    area : 2.75;
    pin ("A0") {
      direction : "input";
    }
    pin ("A1") {
      direction : "input";
    }
    pin ("S") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!S) | (!A1&S)";
    }
  }
  cell ("sdfrtp") {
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
  }
  cell ("ebufn") {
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
  }
}
