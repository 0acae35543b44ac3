/* Three function classes and no buffer, on which ABC stops. */
library (inv_nand2_nor2) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  cell (case_inv) {
    area : 3.0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A"; }
  }

  cell (case_nand2) {
    area : 4.0;
    pin (A) { direction : input; capacitance : 0.0023; }
    pin (B) { direction : input; capacitance : 0.0024; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }

  cell (case_nor2) {
    area : 5.0;
    pin (A) { direction : input; capacitance : 0.0025; }
    pin (B) { direction : input; capacitance : 0.0026; }
    pin (Y) { direction : output; function : "!(A|B)"; }
  }
}
