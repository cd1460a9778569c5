library (unbalanced) {
  time_unit : "1ns";
  cell (and2) {
    pin (X) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.0662975, 0.178785, 0.901405", \
            "0.119611, 0.234048, 0.957404", \
            "0.314294, 0.478318, 1.2022" \
          );
        }
    }
  }
}
