library (foreign_io) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (foreign_pad) {
    area : 100;
  }
}
