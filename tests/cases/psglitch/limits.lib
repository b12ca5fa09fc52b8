library ("probe") {
  cell ("ms_probe_s2") {
    bus ("A") {
      pin ("A[0]") {
        min_pulse_width_high : 0.7;
        min_pulse_width_low : 0.65;
      }
      pin ("A[1]") {
        min_pulse_width_high : 0.72;
        min_pulse_width_low : 0.66;
      }
    }
  }
}
