/* ----------------------------------------------------------------------------
   two_cells.lib  two-cell Liberty in the kit's format, for tests
   ---------------------------------------------------------------------------- */
library (two_cells) {
  time_unit : "1ns";
  cell ("demo_inv") {
    pin ("A") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise ("del_1_2_2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.10, 0.20", \
                  "0.30, 0.40");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.05, 0.15", \
                  "0.25, 0.35");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.02, 0.12", \
                  "0.04, 0.14");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.01, 0.11", \
                  "0.03, 0.13");
        }
      }
    }
  }
  cell ("demo_half") {
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise ("del_1_2_2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.10, 0.20", \
                  "0.30");
        }
      }
    }
  }
}
