library (mapping_garbled) {
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (NAND2xp5_ASAP7_75t_R {
    area : 0.05832;
  }
}
