library ("probe") {
  cell ("ms_psmux2_1_s4") {
    bus ("A0") {
      pin ("A0[0]") {
        min_pulse_width_high : 0.71;
        min_pulse_width_low : 0.64;
      }
      pin ("A0[1]") {
        min_pulse_width_high : 0.73;
        min_pulse_width_low : 0.67;
      }
    }
    bus ("A1") {
      pin ("A1[0]") {
        min_pulse_width_high : 0.70;
        min_pulse_width_low : 0.65;
      }
      pin ("A1[1]") {
        min_pulse_width_high : 0.74;
        min_pulse_width_low : 0.66;
      }
    }
    pin ("S") {
      min_pulse_width_high : 0.81;
      min_pulse_width_low : 0.78;
    }
    bus ("X") {
      pin ("X[0]") {
      }
      pin ("X[1]") {
      }
    }
  }
}
