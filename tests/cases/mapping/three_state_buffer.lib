/* Written by tests/cases/mapping/make_libraries.py: mapping test library with a three-state buffer as its only buffer */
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
