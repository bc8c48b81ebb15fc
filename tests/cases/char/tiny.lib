/* tiny.lib -- a hand-written two-point library for the lookup tests */
library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (inv_hv) {
    pin (Y) {
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (d) { index_1 ("0.01, 0.03"); index_2 ("0.01, 0.03");
          values ("0.020, 0.040", "0.030, 0.050"); }
        cell_fall (d) { index_1 ("0.01, 0.03"); index_2 ("0.01, 0.03");
          values ("0.010, 0.030", "0.020, 0.040"); }
        rise_transition (d) { index_1 ("0.01, 0.03"); index_2 ("0.01, 0.03");
          values ("0.015, 0.035", "0.025, 0.045"); }
        fall_transition (d) { index_1 ("0.01, 0.03"); index_2 ("0.01, 0.03");
          values ("0.005, 0.025", "0.015, 0.035"); }
      }
    }
  }
}
