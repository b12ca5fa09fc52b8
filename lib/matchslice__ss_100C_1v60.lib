/* matchslice__ss_100C_1v60: written by python -m matchslice characterize from build/extracted on the grid of specs/characterize.toml */
library ("matchslice__ss_100C_1v60") {
  technology ("cmos");
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map ("VDD", 1.6);
  voltage_map ("VSS", 0);
  lu_table_template ("delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.18, 0.54, 1.5");
    index_2 ("0.002, 0.006, 0.015, 0.035, 0.08");
  }
  power_lut_template ("energy_template") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.18, 0.54, 1.5");
    index_2 ("0.002, 0.006, 0.015, 0.035, 0.08");
  }
  type ("bus4") {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
    downto : true;
  }
  cell ("ms_psbuf_2_s4") {
    area : 307.795;
    cell_leakage_power : 26.3879;
    leakage_power () {
      when : "!A[0]&!A[1]&!A[2]&!A[3]";
      value : 35.2376;
    }
    leakage_power () {
      when : "!A[0]&!A[1]&!A[2]&A[3]";
      value : 30.8127;
    }
    leakage_power () {
      when : "!A[0]&!A[1]&A[2]&!A[3]";
      value : 30.8127;
    }
    leakage_power () {
      when : "!A[0]&!A[1]&A[2]&A[3]";
      value : 26.3879;
    }
    leakage_power () {
      when : "!A[0]&A[1]&!A[2]&!A[3]";
      value : 30.8127;
    }
    leakage_power () {
      when : "!A[0]&A[1]&!A[2]&A[3]";
      value : 26.3879;
    }
    leakage_power () {
      when : "!A[0]&A[1]&A[2]&!A[3]";
      value : 26.3879;
    }
    leakage_power () {
      when : "!A[0]&A[1]&A[2]&A[3]";
      value : 21.963;
    }
    leakage_power () {
      when : "A[0]&!A[1]&!A[2]&!A[3]";
      value : 30.8127;
    }
    leakage_power () {
      when : "A[0]&!A[1]&!A[2]&A[3]";
      value : 26.3879;
    }
    leakage_power () {
      when : "A[0]&!A[1]&A[2]&!A[3]";
      value : 26.3879;
    }
    leakage_power () {
      when : "A[0]&!A[1]&A[2]&A[3]";
      value : 21.963;
    }
    leakage_power () {
      when : "A[0]&A[1]&!A[2]&!A[3]";
      value : 26.3879;
    }
    leakage_power () {
      when : "A[0]&A[1]&!A[2]&A[3]";
      value : 21.963;
    }
    leakage_power () {
      when : "A[0]&A[1]&A[2]&!A[3]";
      value : 21.963;
    }
    leakage_power () {
      when : "A[0]&A[1]&A[2]&A[3]";
      value : 17.5381;
    }
    pg_pin ("VDD") {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    bus ("A") {
      bus_type : "bus4";
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin ("A[0]") {
        capacitance : 0.00475707;
        rise_capacitance : 0.0047727;
        fall_capacitance : 0.00474143;
        max_transition : 1.5;
        min_pulse_width_high : 1.16312;
        min_pulse_width_low : 1.03063;
      }
      pin ("A[1]") {
        capacitance : 0.00475834;
        rise_capacitance : 0.00477342;
        fall_capacitance : 0.00474326;
        max_transition : 1.5;
        min_pulse_width_high : 1.16312;
        min_pulse_width_low : 1.03063;
      }
      pin ("A[2]") {
        capacitance : 0.00475721;
        rise_capacitance : 0.00477258;
        fall_capacitance : 0.00474184;
        max_transition : 1.5;
        min_pulse_width_high : 1.16312;
        min_pulse_width_low : 1.03063;
      }
      pin ("A[3]") {
        capacitance : 0.00475719;
        rise_capacitance : 0.00477344;
        fall_capacitance : 0.00474094;
        max_transition : 1.5;
        min_pulse_width_high : 1.16312;
        min_pulse_width_low : 1.03063;
      }
    }
    bus ("X") {
      bus_type : "bus4";
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin ("X[0]") {
        function : "A[0]";
        max_capacitance : 0.08;
        timing () {
          related_pin : "A[0]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise ("delay_template") {
            values ( \
              "0.212119, 0.23547, 0.277633, 0.351531, 0.483566", \
              "0.227007, 0.25206, 0.295543, 0.367483, 0.499586", \
              "0.272686, 0.296753, 0.337091, 0.410593, 0.545269", \
              "0.387608, 0.413758, 0.46062, 0.531423, 0.666275", \
              "0.58633, 0.626947, 0.695311, 0.794663, 0.944181");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.232317, 0.251452, 0.28261, 0.333753, 0.419737", \
              "0.248269, 0.266971, 0.298712, 0.349325, 0.435199", \
              "0.293967, 0.311778, 0.341577, 0.391697, 0.477901", \
              "0.417827, 0.434681, 0.464647, 0.512682, 0.597722", \
              "0.624757, 0.645193, 0.681631, 0.74185, 0.839201");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.108228, 0.121062, 0.150511, 0.21766, 0.383197", \
              "0.106671, 0.121275, 0.150721, 0.217733, 0.383332", \
              "0.104155, 0.118601, 0.147661, 0.216159, 0.383392", \
              "0.117108, 0.130354, 0.15752, 0.220211, 0.38419", \
              "0.180642, 0.200544, 0.227951, 0.274745, 0.41294");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0888121, 0.0948733, 0.110491, 0.147899, 0.225215", \
              "0.0866201, 0.0957975, 0.113011, 0.147832, 0.225165", \
              "0.0832854, 0.091496, 0.106297, 0.145339, 0.226623", \
              "0.0794422, 0.087649, 0.107066, 0.141339, 0.222358", \
              "0.109125, 0.115611, 0.133903, 0.174371, 0.254662");
          }
        }
        internal_power () {
          related_pin : "A[0]";
          rise_power ("energy_template") {
            values ( \
              "0.115871, 0.117175, 0.119408, 0.123118, 0.130112", \
              "0.116004, 0.116444, 0.119426, 0.123422, 0.12991", \
              "0.115735, 0.117119, 0.11942, 0.123326, 0.130132", \
              "0.117133, 0.118457, 0.121019, 0.125017, 0.131935", \
              "0.119709, 0.122159, 0.125565, 0.130342, 0.137914");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0844137, 0.0847953, 0.0856442, 0.086805, 0.0891543", \
              "0.0839731, 0.084436, 0.0852333, 0.086811, 0.0888328", \
              "0.0836728, 0.0844585, 0.08525, 0.0864411, 0.0887877", \
              "0.0844969, 0.0850326, 0.0860348, 0.0873239, 0.0894474", \
              "0.0857909, 0.0866777, 0.0879147, 0.0896383, 0.0924551");
          }
        }
      }
      pin ("X[1]") {
        function : "A[1]";
        max_capacitance : 0.08;
        timing () {
          related_pin : "A[1]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise ("delay_template") {
            values ( \
              "0.212119, 0.23547, 0.277633, 0.351531, 0.483566", \
              "0.227007, 0.25206, 0.295543, 0.367483, 0.499586", \
              "0.272686, 0.296753, 0.337091, 0.410593, 0.545269", \
              "0.387608, 0.413758, 0.46062, 0.531423, 0.666275", \
              "0.58633, 0.626947, 0.695311, 0.794663, 0.944181");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.232317, 0.251452, 0.28261, 0.333753, 0.419737", \
              "0.248269, 0.266971, 0.298712, 0.349325, 0.435199", \
              "0.293967, 0.311778, 0.341577, 0.391697, 0.477901", \
              "0.417827, 0.434681, 0.464647, 0.512682, 0.597722", \
              "0.624757, 0.645193, 0.681631, 0.74185, 0.839201");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.108228, 0.121062, 0.150511, 0.21766, 0.383197", \
              "0.106671, 0.121275, 0.150721, 0.217733, 0.383332", \
              "0.104155, 0.118601, 0.147661, 0.216159, 0.383392", \
              "0.117108, 0.130354, 0.15752, 0.220211, 0.38419", \
              "0.180642, 0.200544, 0.227951, 0.274745, 0.41294");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0888121, 0.0948733, 0.110491, 0.147899, 0.225215", \
              "0.0866201, 0.0957975, 0.113011, 0.147832, 0.225165", \
              "0.0832854, 0.091496, 0.106297, 0.145339, 0.226623", \
              "0.0794422, 0.087649, 0.107066, 0.141339, 0.222358", \
              "0.109125, 0.115611, 0.133903, 0.174371, 0.254662");
          }
        }
        internal_power () {
          related_pin : "A[1]";
          rise_power ("energy_template") {
            values ( \
              "0.115871, 0.117175, 0.119408, 0.123118, 0.130112", \
              "0.116004, 0.116444, 0.119426, 0.123422, 0.12991", \
              "0.115735, 0.117119, 0.11942, 0.123326, 0.130132", \
              "0.117133, 0.118457, 0.121019, 0.125017, 0.131935", \
              "0.119709, 0.122159, 0.125565, 0.130342, 0.137914");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0844137, 0.0847953, 0.0856442, 0.086805, 0.0891543", \
              "0.0839731, 0.084436, 0.0852333, 0.086811, 0.0888328", \
              "0.0836728, 0.0844585, 0.08525, 0.0864411, 0.0887877", \
              "0.0844969, 0.0850326, 0.0860348, 0.0873239, 0.0894474", \
              "0.0857909, 0.0866777, 0.0879147, 0.0896383, 0.0924551");
          }
        }
      }
      pin ("X[2]") {
        function : "A[2]";
        max_capacitance : 0.08;
        timing () {
          related_pin : "A[2]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise ("delay_template") {
            values ( \
              "0.212119, 0.23547, 0.277633, 0.351531, 0.483566", \
              "0.227007, 0.25206, 0.295543, 0.367483, 0.499586", \
              "0.272686, 0.296753, 0.337091, 0.410593, 0.545269", \
              "0.387608, 0.413758, 0.46062, 0.531423, 0.666275", \
              "0.58633, 0.626947, 0.695311, 0.794663, 0.944181");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.232317, 0.251452, 0.28261, 0.333753, 0.419737", \
              "0.248269, 0.266971, 0.298712, 0.349325, 0.435199", \
              "0.293967, 0.311778, 0.341577, 0.391697, 0.477901", \
              "0.417827, 0.434681, 0.464647, 0.512682, 0.597722", \
              "0.624757, 0.645193, 0.681631, 0.74185, 0.839201");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.108228, 0.121062, 0.150511, 0.21766, 0.383197", \
              "0.106671, 0.121275, 0.150721, 0.217733, 0.383332", \
              "0.104155, 0.118601, 0.147661, 0.216159, 0.383392", \
              "0.117108, 0.130354, 0.15752, 0.220211, 0.38419", \
              "0.180642, 0.200544, 0.227951, 0.274745, 0.41294");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0888121, 0.0948733, 0.110491, 0.147899, 0.225215", \
              "0.0866201, 0.0957975, 0.113011, 0.147832, 0.225165", \
              "0.0832854, 0.091496, 0.106297, 0.145339, 0.226623", \
              "0.0794422, 0.087649, 0.107066, 0.141339, 0.222358", \
              "0.109125, 0.115611, 0.133903, 0.174371, 0.254662");
          }
        }
        internal_power () {
          related_pin : "A[2]";
          rise_power ("energy_template") {
            values ( \
              "0.115871, 0.117175, 0.119408, 0.123118, 0.130112", \
              "0.116004, 0.116444, 0.119426, 0.123422, 0.12991", \
              "0.115735, 0.117119, 0.11942, 0.123326, 0.130132", \
              "0.117133, 0.118457, 0.121019, 0.125017, 0.131935", \
              "0.119709, 0.122159, 0.125565, 0.130342, 0.137914");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0844137, 0.0847953, 0.0856442, 0.086805, 0.0891543", \
              "0.0839731, 0.084436, 0.0852333, 0.086811, 0.0888328", \
              "0.0836728, 0.0844585, 0.08525, 0.0864411, 0.0887877", \
              "0.0844969, 0.0850326, 0.0860348, 0.0873239, 0.0894474", \
              "0.0857909, 0.0866777, 0.0879147, 0.0896383, 0.0924551");
          }
        }
      }
      pin ("X[3]") {
        function : "A[3]";
        max_capacitance : 0.08;
        timing () {
          related_pin : "A[3]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise ("delay_template") {
            values ( \
              "0.212119, 0.23547, 0.277633, 0.351531, 0.483566", \
              "0.227007, 0.25206, 0.295543, 0.367483, 0.499586", \
              "0.272686, 0.296753, 0.337091, 0.410593, 0.545269", \
              "0.387608, 0.413758, 0.46062, 0.531423, 0.666275", \
              "0.58633, 0.626947, 0.695311, 0.794663, 0.944181");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.232317, 0.251452, 0.28261, 0.333753, 0.419737", \
              "0.248269, 0.266971, 0.298712, 0.349325, 0.435199", \
              "0.293967, 0.311778, 0.341577, 0.391697, 0.477901", \
              "0.417827, 0.434681, 0.464647, 0.512682, 0.597722", \
              "0.624757, 0.645193, 0.681631, 0.74185, 0.839201");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.108228, 0.121062, 0.150511, 0.21766, 0.383197", \
              "0.106671, 0.121275, 0.150721, 0.217733, 0.383332", \
              "0.104155, 0.118601, 0.147661, 0.216159, 0.383392", \
              "0.117108, 0.130354, 0.15752, 0.220211, 0.38419", \
              "0.180642, 0.200544, 0.227951, 0.274745, 0.41294");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0888121, 0.0948733, 0.110491, 0.147899, 0.225215", \
              "0.0866201, 0.0957975, 0.113011, 0.147832, 0.225165", \
              "0.0832854, 0.091496, 0.106297, 0.145339, 0.226623", \
              "0.0794422, 0.087649, 0.107066, 0.141339, 0.222358", \
              "0.109125, 0.115611, 0.133903, 0.174371, 0.254662");
          }
        }
        internal_power () {
          related_pin : "A[3]";
          rise_power ("energy_template") {
            values ( \
              "0.115871, 0.117175, 0.119408, 0.123118, 0.130112", \
              "0.116004, 0.116444, 0.119426, 0.123422, 0.12991", \
              "0.115735, 0.117119, 0.11942, 0.123326, 0.130132", \
              "0.117133, 0.118457, 0.121019, 0.125017, 0.131935", \
              "0.119709, 0.122159, 0.125565, 0.130342, 0.137914");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0844137, 0.0847953, 0.0856442, 0.086805, 0.0891543", \
              "0.0839731, 0.084436, 0.0852333, 0.086811, 0.0888328", \
              "0.0836728, 0.0844585, 0.08525, 0.0864411, 0.0887877", \
              "0.0844969, 0.0850326, 0.0860348, 0.0873239, 0.0894474", \
              "0.0857909, 0.0866777, 0.0879147, 0.0896383, 0.0924551");
          }
        }
      }
    }
  }
}
