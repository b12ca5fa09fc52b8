library ("probe") {
  time_unit "1ns";
}
