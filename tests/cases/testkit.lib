library (testkit) {
  cell ("testkit__nand2_1") {
    pin ("A") { direction : input; }
    pin ("B") { direction : input; }
    pin ("Y") { direction : output; }
  }
  cell ("testkit__dfrtp_1") {
    pin ("CLK") { direction : input; }
    pin ("D") { direction : input; }
    pin ("RESET_B") { direction : input; }
    pin ("Q") { direction : output; }
    pin ("Q_N") { direction : output; }
  }
}
