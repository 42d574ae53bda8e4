/* area.py test case: a Liberty fragment with one cell's area */
library (area_case) {
  cell ("sg13g2_inv_1") {
    area : 5.4432;
  }
}
