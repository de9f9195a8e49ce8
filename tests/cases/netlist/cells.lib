library (cases) {
  cell ("sg13g2_buf_1") {
    pin ("A") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
    }
  }
  cell ("sg13g2_inv_1") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
    }
  }
}
