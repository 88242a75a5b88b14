library (mapping_cells) {
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell ("NAND2xp5_ASAP7_75t_R") {
    area : 0.05832;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A B)"; }
  }
  cell (AOI22xp5_ASAP7_75t_R) {
    area : 0.08748;
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B1) { direction : input; }
    pin (B2) { direction : input; }
    pin (Y) { direction : output; function : "!((A1 A2) + (B1 B2))"; }
  }
}
