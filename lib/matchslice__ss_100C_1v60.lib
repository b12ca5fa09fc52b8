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
    area : 337.824;
    cell_leakage_power : 26.3926;
    leakage_power () {
      when : "!A[0]&!A[1]&!A[2]&!A[3]";
      value : 35.2443;
    }
    leakage_power () {
      when : "!A[0]&!A[1]&!A[2]&A[3]";
      value : 30.8184;
    }
    leakage_power () {
      when : "!A[0]&!A[1]&A[2]&!A[3]";
      value : 30.8184;
    }
    leakage_power () {
      when : "!A[0]&!A[1]&A[2]&A[3]";
      value : 26.3926;
    }
    leakage_power () {
      when : "!A[0]&A[1]&!A[2]&!A[3]";
      value : 30.8184;
    }
    leakage_power () {
      when : "!A[0]&A[1]&!A[2]&A[3]";
      value : 26.3926;
    }
    leakage_power () {
      when : "!A[0]&A[1]&A[2]&!A[3]";
      value : 26.3926;
    }
    leakage_power () {
      when : "!A[0]&A[1]&A[2]&A[3]";
      value : 21.9668;
    }
    leakage_power () {
      when : "A[0]&!A[1]&!A[2]&!A[3]";
      value : 30.8184;
    }
    leakage_power () {
      when : "A[0]&!A[1]&!A[2]&A[3]";
      value : 26.3926;
    }
    leakage_power () {
      when : "A[0]&!A[1]&A[2]&!A[3]";
      value : 26.3926;
    }
    leakage_power () {
      when : "A[0]&!A[1]&A[2]&A[3]";
      value : 21.9668;
    }
    leakage_power () {
      when : "A[0]&A[1]&!A[2]&!A[3]";
      value : 26.3926;
    }
    leakage_power () {
      when : "A[0]&A[1]&!A[2]&A[3]";
      value : 21.9668;
    }
    leakage_power () {
      when : "A[0]&A[1]&A[2]&!A[3]";
      value : 21.9668;
    }
    leakage_power () {
      when : "A[0]&A[1]&A[2]&A[3]";
      value : 17.5409;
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
        capacitance : 0.00640626;
        rise_capacitance : 0.0064211;
        fall_capacitance : 0.00639141;
        max_transition : 1.5;
        min_pulse_width_high : 1.21293;
        min_pulse_width_low : 0.981173;
      }
      pin ("A[1]") {
        capacitance : 0.0064039;
        rise_capacitance : 0.00641887;
        fall_capacitance : 0.00638893;
        max_transition : 1.5;
        min_pulse_width_high : 1.21293;
        min_pulse_width_low : 0.981173;
      }
      pin ("A[2]") {
        capacitance : 0.00640429;
        rise_capacitance : 0.00641927;
        fall_capacitance : 0.0063893;
        max_transition : 1.5;
        min_pulse_width_high : 1.21293;
        min_pulse_width_low : 0.981173;
      }
      pin ("A[3]") {
        capacitance : 0.00640658;
        rise_capacitance : 0.0064212;
        fall_capacitance : 0.00639197;
        max_transition : 1.5;
        min_pulse_width_high : 1.21293;
        min_pulse_width_low : 0.981173;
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
              "0.230282, 0.252001, 0.292675, 0.364001, 0.491574", \
              "0.24505, 0.268453, 0.310043, 0.379818, 0.507488", \
              "0.289296, 0.312068, 0.350425, 0.421527, 0.552097", \
              "0.408782, 0.432292, 0.475246, 0.542426, 0.672939", \
              "0.634253, 0.665907, 0.722237, 0.810786, 0.953807");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.251614, 0.265954, 0.292036, 0.338447, 0.420281", \
              "0.267208, 0.281551, 0.308368, 0.354256, 0.436006", \
              "0.311088, 0.325203, 0.350931, 0.396993, 0.479241", \
              "0.436406, 0.450473, 0.477056, 0.521152, 0.602038", \
              "0.658737, 0.674718, 0.706259, 0.761198, 0.852229");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102218, 0.115108, 0.144641, 0.210931, 0.371678", \
              "0.100501, 0.115372, 0.145221, 0.211155, 0.371644", \
              "0.0982934, 0.112982, 0.142002, 0.209448, 0.3718", \
              "0.102234, 0.116747, 0.146694, 0.210603, 0.371575", \
              "0.148909, 0.164406, 0.193666, 0.251123, 0.396436");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0734573, 0.0801075, 0.0989701, 0.13988, 0.217696", \
              "0.0709741, 0.0814954, 0.101801, 0.140182, 0.217709", \
              "0.0716782, 0.081174, 0.097587, 0.13878, 0.220056", \
              "0.0697525, 0.0785914, 0.0995427, 0.134335, 0.214765", \
              "0.0989092, 0.104744, 0.123479, 0.164183, 0.243589");
          }
        }
        internal_power () {
          related_pin : "A[0]";
          rise_power ("energy_template") {
            values ( \
              "0.112415, 0.113792, 0.11601, 0.119645, 0.1263", \
              "0.112618, 0.112915, 0.11586, 0.119833, 0.126019", \
              "0.111967, 0.113242, 0.115598, 0.11949, 0.125988", \
              "0.113279, 0.114495, 0.116893, 0.120912, 0.127674", \
              "0.116559, 0.118625, 0.121625, 0.126209, 0.133513");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0950134, 0.0952946, 0.0959997, 0.097025, 0.0992126", \
              "0.094506, 0.0948605, 0.0955718, 0.0969816, 0.0988346", \
              "0.094097, 0.0947973, 0.0954564, 0.0965296, 0.0987184", \
              "0.0947968, 0.0952723, 0.096206, 0.0973674, 0.0993385", \
              "0.0966499, 0.097368, 0.0984109, 0.099935, 0.102504");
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
              "0.230282, 0.252001, 0.292675, 0.364001, 0.491574", \
              "0.24505, 0.268453, 0.310043, 0.379818, 0.507488", \
              "0.289296, 0.312068, 0.350425, 0.421527, 0.552097", \
              "0.408782, 0.432292, 0.475246, 0.542426, 0.672939", \
              "0.634253, 0.665907, 0.722237, 0.810786, 0.953807");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.251614, 0.265954, 0.292036, 0.338447, 0.420281", \
              "0.267208, 0.281551, 0.308368, 0.354256, 0.436006", \
              "0.311088, 0.325203, 0.350931, 0.396993, 0.479241", \
              "0.436406, 0.450473, 0.477056, 0.521152, 0.602038", \
              "0.658737, 0.674718, 0.706259, 0.761198, 0.852229");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102218, 0.115108, 0.144641, 0.210931, 0.371678", \
              "0.100501, 0.115372, 0.145221, 0.211155, 0.371644", \
              "0.0982934, 0.112982, 0.142002, 0.209448, 0.3718", \
              "0.102234, 0.116747, 0.146694, 0.210603, 0.371575", \
              "0.148909, 0.164406, 0.193666, 0.251123, 0.396436");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0734573, 0.0801075, 0.0989701, 0.13988, 0.217696", \
              "0.0709741, 0.0814954, 0.101801, 0.140182, 0.217709", \
              "0.0716782, 0.081174, 0.097587, 0.13878, 0.220056", \
              "0.0697525, 0.0785914, 0.0995427, 0.134335, 0.214765", \
              "0.0989092, 0.104744, 0.123479, 0.164183, 0.243589");
          }
        }
        internal_power () {
          related_pin : "A[1]";
          rise_power ("energy_template") {
            values ( \
              "0.112415, 0.113792, 0.11601, 0.119645, 0.1263", \
              "0.112618, 0.112915, 0.11586, 0.119833, 0.126019", \
              "0.111967, 0.113242, 0.115598, 0.11949, 0.125988", \
              "0.113279, 0.114495, 0.116893, 0.120912, 0.127674", \
              "0.116559, 0.118625, 0.121625, 0.126209, 0.133513");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0950134, 0.0952946, 0.0959997, 0.097025, 0.0992126", \
              "0.094506, 0.0948605, 0.0955718, 0.0969816, 0.0988346", \
              "0.094097, 0.0947973, 0.0954564, 0.0965296, 0.0987184", \
              "0.0947968, 0.0952723, 0.096206, 0.0973674, 0.0993385", \
              "0.0966499, 0.097368, 0.0984109, 0.099935, 0.102504");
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
              "0.230282, 0.252001, 0.292675, 0.364001, 0.491574", \
              "0.24505, 0.268453, 0.310043, 0.379818, 0.507488", \
              "0.289296, 0.312068, 0.350425, 0.421527, 0.552097", \
              "0.408782, 0.432292, 0.475246, 0.542426, 0.672939", \
              "0.634253, 0.665907, 0.722237, 0.810786, 0.953807");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.251614, 0.265954, 0.292036, 0.338447, 0.420281", \
              "0.267208, 0.281551, 0.308368, 0.354256, 0.436006", \
              "0.311088, 0.325203, 0.350931, 0.396993, 0.479241", \
              "0.436406, 0.450473, 0.477056, 0.521152, 0.602038", \
              "0.658737, 0.674718, 0.706259, 0.761198, 0.852229");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102218, 0.115108, 0.144641, 0.210931, 0.371678", \
              "0.100501, 0.115372, 0.145221, 0.211155, 0.371644", \
              "0.0982934, 0.112982, 0.142002, 0.209448, 0.3718", \
              "0.102234, 0.116747, 0.146694, 0.210603, 0.371575", \
              "0.148909, 0.164406, 0.193666, 0.251123, 0.396436");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0734573, 0.0801075, 0.0989701, 0.13988, 0.217696", \
              "0.0709741, 0.0814954, 0.101801, 0.140182, 0.217709", \
              "0.0716782, 0.081174, 0.097587, 0.13878, 0.220056", \
              "0.0697525, 0.0785914, 0.0995427, 0.134335, 0.214765", \
              "0.0989092, 0.104744, 0.123479, 0.164183, 0.243589");
          }
        }
        internal_power () {
          related_pin : "A[2]";
          rise_power ("energy_template") {
            values ( \
              "0.112415, 0.113792, 0.11601, 0.119645, 0.1263", \
              "0.112618, 0.112915, 0.11586, 0.119833, 0.126019", \
              "0.111967, 0.113242, 0.115598, 0.11949, 0.125988", \
              "0.113279, 0.114495, 0.116893, 0.120912, 0.127674", \
              "0.116559, 0.118625, 0.121625, 0.126209, 0.133513");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0950134, 0.0952946, 0.0959997, 0.097025, 0.0992126", \
              "0.094506, 0.0948605, 0.0955718, 0.0969816, 0.0988346", \
              "0.094097, 0.0947973, 0.0954564, 0.0965296, 0.0987184", \
              "0.0947968, 0.0952723, 0.096206, 0.0973674, 0.0993385", \
              "0.0966499, 0.097368, 0.0984109, 0.099935, 0.102504");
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
              "0.230282, 0.252001, 0.292675, 0.364001, 0.491574", \
              "0.24505, 0.268453, 0.310043, 0.379818, 0.507488", \
              "0.289296, 0.312068, 0.350425, 0.421527, 0.552097", \
              "0.408782, 0.432292, 0.475246, 0.542426, 0.672939", \
              "0.634253, 0.665907, 0.722237, 0.810786, 0.953807");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.251614, 0.265954, 0.292036, 0.338447, 0.420281", \
              "0.267208, 0.281551, 0.308368, 0.354256, 0.436006", \
              "0.311088, 0.325203, 0.350931, 0.396993, 0.479241", \
              "0.436406, 0.450473, 0.477056, 0.521152, 0.602038", \
              "0.658737, 0.674718, 0.706259, 0.761198, 0.852229");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102218, 0.115108, 0.144641, 0.210931, 0.371678", \
              "0.100501, 0.115372, 0.145221, 0.211155, 0.371644", \
              "0.0982934, 0.112982, 0.142002, 0.209448, 0.3718", \
              "0.102234, 0.116747, 0.146694, 0.210603, 0.371575", \
              "0.148909, 0.164406, 0.193666, 0.251123, 0.396436");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0734573, 0.0801075, 0.0989701, 0.13988, 0.217696", \
              "0.0709741, 0.0814954, 0.101801, 0.140182, 0.217709", \
              "0.0716782, 0.081174, 0.097587, 0.13878, 0.220056", \
              "0.0697525, 0.0785914, 0.0995427, 0.134335, 0.214765", \
              "0.0989092, 0.104744, 0.123479, 0.164183, 0.243589");
          }
        }
        internal_power () {
          related_pin : "A[3]";
          rise_power ("energy_template") {
            values ( \
              "0.112415, 0.113792, 0.11601, 0.119645, 0.1263", \
              "0.112618, 0.112915, 0.11586, 0.119833, 0.126019", \
              "0.111967, 0.113242, 0.115598, 0.11949, 0.125988", \
              "0.113279, 0.114495, 0.116893, 0.120912, 0.127674", \
              "0.116559, 0.118625, 0.121625, 0.126209, 0.133513");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0950134, 0.0952946, 0.0959997, 0.097025, 0.0992126", \
              "0.094506, 0.0948605, 0.0955718, 0.0969816, 0.0988346", \
              "0.094097, 0.0947973, 0.0954564, 0.0965296, 0.0987184", \
              "0.0947968, 0.0952723, 0.096206, 0.0973674, 0.0993385", \
              "0.0966499, 0.097368, 0.0984109, 0.099935, 0.102504");
          }
        }
      }
    }
  }
}
