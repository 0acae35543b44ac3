/* A NAND2 whose function is cut short, so it cannot be parsed. */
library (bad_function) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  cell (case_inv) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }

  cell (case_nand2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A&"; }
  }
}
