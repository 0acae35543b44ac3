library (no_area) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  cell (case_inv) {
    area : 3.0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A"; }
  }

  cell (case_nand2) {
    pin (A) { direction : input; capacitance : 0.0023; }
    pin (B) { direction : input; capacitance : 0.0024; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }
}
