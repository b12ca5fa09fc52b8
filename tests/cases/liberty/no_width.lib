library ("probe") {
  cell ("ms_probe_s2") {
    bus ("A") {
      pin ("A[0]") {
        capacitance : 0.002;
      }
    }
  }
}
