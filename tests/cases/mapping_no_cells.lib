library (mapping_no_cells) {
  time_unit : "1ps";
  voltage_unit : "1V";
}
