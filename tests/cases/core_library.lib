/* core_library.lib      small Liberty text for the reader */
library (core_library) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (TINYx1) {
    area : 0.1;
  }
  cell (TINYx1.5) {
    area : 0.2; /* a comment after a value */
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("4, 16");
          index_2 ("0.5, 2, 8");
          values ("1.5, 2.5, 4.5", \
                  /* second row */ \
                  "3, 4.25, -0.5e-1");
        }
      }
    }
  }
}
