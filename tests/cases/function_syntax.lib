/* Every operator of Liberty's function syntax, with cells that hold no single function. */
library (function_syntax) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  cell (case_inv_postfix) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "A'"; }
  }

  cell (case_and_space) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "A B"; }
  }

  cell (case_aoi_plus) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (C) { direction : input; }
    pin (Y) { direction : output; function : "(A*B+C)'"; }
  }

  cell (case_xnor) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A^B)"; }
  }

  cell (case_tie_hi) {
    pin (Y) { direction : output; function : "1"; }
  }

  cell (case_half_adder) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (S) { direction : output; function : "A^B"; }
    pin (CO) { direction : output; function : "A&B"; }
  }

  cell (case_dff) {
    ff (IQ, IQN) { next_state : "D"; clocked_on : "CLK"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }

  cell (case_fill) {
    area : 1.0;
  }
}
