/* A buffer alone, which cannot build any inverting function. */
library (buf_only) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  cell (case_buf) {
    area : 6.0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "A"; }
  }
}
