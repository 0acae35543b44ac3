library (sites) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  cell (case_exact) {
    area : 5.0048;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A"; }
  }

  cell (case_small) {
    area : 0.5;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (X) { direction : output; function : "A"; }
  }

  cell (case_crowded) {
    area : 2.6;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (C) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!(A&B&C)"; }
  }
}
