/* matchslice__tt_025C_1v80: written by python -m matchslice characterize from build/extracted on the grid of specs/characterize.toml */
library ("matchslice__tt_025C_1v80") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VDD", 1.8);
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
    cell_leakage_power : 4.67733;
    leakage_power () {
      when : "!A[0]&!A[1]&!A[2]&!A[3]";
      value : 6.76649;
    }
    leakage_power () {
      when : "!A[0]&!A[1]&!A[2]&A[3]";
      value : 5.72191;
    }
    leakage_power () {
      when : "!A[0]&!A[1]&A[2]&!A[3]";
      value : 5.7219;
    }
    leakage_power () {
      when : "!A[0]&!A[1]&A[2]&A[3]";
      value : 4.67733;
    }
    leakage_power () {
      when : "!A[0]&A[1]&!A[2]&!A[3]";
      value : 5.72192;
    }
    leakage_power () {
      when : "!A[0]&A[1]&!A[2]&A[3]";
      value : 4.67733;
    }
    leakage_power () {
      when : "!A[0]&A[1]&A[2]&!A[3]";
      value : 4.67734;
    }
    leakage_power () {
      when : "!A[0]&A[1]&A[2]&A[3]";
      value : 3.63276;
    }
    leakage_power () {
      when : "A[0]&!A[1]&!A[2]&!A[3]";
      value : 5.72191;
    }
    leakage_power () {
      when : "A[0]&!A[1]&!A[2]&A[3]";
      value : 4.67733;
    }
    leakage_power () {
      when : "A[0]&!A[1]&A[2]&!A[3]";
      value : 4.67734;
    }
    leakage_power () {
      when : "A[0]&!A[1]&A[2]&A[3]";
      value : 3.63276;
    }
    leakage_power () {
      when : "A[0]&A[1]&!A[2]&!A[3]";
      value : 4.67732;
    }
    leakage_power () {
      when : "A[0]&A[1]&!A[2]&A[3]";
      value : 3.63276;
    }
    leakage_power () {
      when : "A[0]&A[1]&A[2]&!A[3]";
      value : 3.63276;
    }
    leakage_power () {
      when : "A[0]&A[1]&A[2]&A[3]";
      value : 2.58818;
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
        capacitance : 0.00653959;
        rise_capacitance : 0.00655233;
        fall_capacitance : 0.00652685;
        max_transition : 1.5;
        min_pulse_width_high : 0.763129;
        min_pulse_width_low : 0.686736;
      }
      pin ("A[1]") {
        capacitance : 0.00653739;
        rise_capacitance : 0.00655075;
        fall_capacitance : 0.00652403;
        max_transition : 1.5;
        min_pulse_width_high : 0.763129;
        min_pulse_width_low : 0.686736;
      }
      pin ("A[2]") {
        capacitance : 0.00653731;
        rise_capacitance : 0.00655059;
        fall_capacitance : 0.00652404;
        max_transition : 1.5;
        min_pulse_width_high : 0.763129;
        min_pulse_width_low : 0.686736;
      }
      pin ("A[3]") {
        capacitance : 0.00653962;
        rise_capacitance : 0.00655247;
        fall_capacitance : 0.00652678;
        max_transition : 1.5;
        min_pulse_width_high : 0.763129;
        min_pulse_width_low : 0.686736;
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
              "0.150955, 0.166362, 0.195467, 0.247328, 0.345501", \
              "0.163286, 0.179625, 0.20914, 0.260298, 0.358488", \
              "0.20042, 0.216595, 0.244324, 0.296368, 0.396498", \
              "0.280926, 0.301592, 0.337223, 0.391278, 0.493526", \
              "0.375355, 0.411597, 0.47299, 0.558882, 0.678885");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.176112, 0.187645, 0.207363, 0.241367, 0.300356", \
              "0.191083, 0.202219, 0.222338, 0.256083, 0.315085", \
              "0.235308, 0.246015, 0.265379, 0.298883, 0.357727", \
              "0.352119, 0.36378, 0.385045, 0.419241, 0.479133", \
              "0.554864, 0.569687, 0.597414, 0.6431, 0.714156");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0704728, 0.0806179, 0.104237, 0.158135, 0.288939", \
              "0.0690694, 0.0805134, 0.104235, 0.158198, 0.288871", \
              "0.0688744, 0.0799718, 0.10288, 0.157365, 0.289082", \
              "0.0919269, 0.102068, 0.122599, 0.169377, 0.293538", \
              "0.155176, 0.174507, 0.201285, 0.23574, 0.330655");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0563227, 0.0609501, 0.0740565, 0.102398, 0.155292", \
              "0.0545104, 0.0619704, 0.0761708, 0.102549, 0.155312", \
              "0.0538872, 0.0605457, 0.0719839, 0.10071, 0.156464", \
              "0.0594198, 0.0654875, 0.0801653, 0.103713, 0.157078", \
              "0.093003, 0.0964719, 0.109137, 0.136919, 0.190069");
          }
        }
        internal_power () {
          related_pin : "A[0]";
          rise_power ("energy_template") {
            values ( \
              "0.142868, 0.144762, 0.148087, 0.153518, 0.163383", \
              "0.142468, 0.144085, 0.147397, 0.153269, 0.163009", \
              "0.142165, 0.144233, 0.147604, 0.153198, 0.163409", \
              "0.144961, 0.147204, 0.150924, 0.157062, 0.167441", \
              "0.145786, 0.151441, 0.158546, 0.167046, 0.179269");
          }
          fall_power ("energy_template") {
            values ( \
              "0.118708, 0.119412, 0.120626, 0.122369, 0.125628", \
              "0.118169, 0.118877, 0.120039, 0.122182, 0.125131", \
              "0.117991, 0.119014, 0.120189, 0.121984, 0.125271", \
              "0.119907, 0.120766, 0.122336, 0.124308, 0.127441", \
              "0.123579, 0.124902, 0.127007, 0.129987, 0.13437");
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
              "0.150955, 0.166362, 0.195467, 0.247328, 0.345501", \
              "0.163286, 0.179625, 0.20914, 0.260298, 0.358488", \
              "0.20042, 0.216595, 0.244324, 0.296368, 0.396498", \
              "0.280926, 0.301592, 0.337223, 0.391278, 0.493526", \
              "0.375355, 0.411597, 0.47299, 0.558882, 0.678885");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.176112, 0.187645, 0.207363, 0.241367, 0.300356", \
              "0.191083, 0.202219, 0.222338, 0.256083, 0.315085", \
              "0.235308, 0.246015, 0.265379, 0.298883, 0.357727", \
              "0.352119, 0.36378, 0.385045, 0.419241, 0.479133", \
              "0.554864, 0.569687, 0.597414, 0.6431, 0.714156");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0704728, 0.0806179, 0.104237, 0.158135, 0.288939", \
              "0.0690694, 0.0805134, 0.104235, 0.158198, 0.288871", \
              "0.0688744, 0.0799718, 0.10288, 0.157365, 0.289082", \
              "0.0919269, 0.102068, 0.122599, 0.169377, 0.293538", \
              "0.155176, 0.174507, 0.201285, 0.23574, 0.330655");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0563227, 0.0609501, 0.0740565, 0.102398, 0.155292", \
              "0.0545104, 0.0619704, 0.0761708, 0.102549, 0.155312", \
              "0.0538872, 0.0605457, 0.0719839, 0.10071, 0.156464", \
              "0.0594198, 0.0654875, 0.0801653, 0.103713, 0.157078", \
              "0.093003, 0.0964719, 0.109137, 0.136919, 0.190069");
          }
        }
        internal_power () {
          related_pin : "A[1]";
          rise_power ("energy_template") {
            values ( \
              "0.142868, 0.144762, 0.148087, 0.153518, 0.163383", \
              "0.142468, 0.144085, 0.147397, 0.153269, 0.163009", \
              "0.142165, 0.144233, 0.147604, 0.153198, 0.163409", \
              "0.144961, 0.147204, 0.150924, 0.157062, 0.167441", \
              "0.145786, 0.151441, 0.158546, 0.167046, 0.179269");
          }
          fall_power ("energy_template") {
            values ( \
              "0.118708, 0.119412, 0.120626, 0.122369, 0.125628", \
              "0.118169, 0.118877, 0.120039, 0.122182, 0.125131", \
              "0.117991, 0.119014, 0.120189, 0.121984, 0.125271", \
              "0.119907, 0.120766, 0.122336, 0.124308, 0.127441", \
              "0.123579, 0.124902, 0.127007, 0.129987, 0.13437");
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
              "0.150955, 0.166362, 0.195467, 0.247328, 0.345501", \
              "0.163286, 0.179625, 0.20914, 0.260298, 0.358488", \
              "0.20042, 0.216595, 0.244324, 0.296368, 0.396498", \
              "0.280926, 0.301592, 0.337223, 0.391278, 0.493526", \
              "0.375355, 0.411597, 0.47299, 0.558882, 0.678885");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.176112, 0.187645, 0.207363, 0.241367, 0.300356", \
              "0.191083, 0.202219, 0.222338, 0.256083, 0.315085", \
              "0.235308, 0.246015, 0.265379, 0.298883, 0.357727", \
              "0.352119, 0.36378, 0.385045, 0.419241, 0.479133", \
              "0.554864, 0.569687, 0.597414, 0.6431, 0.714156");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0704728, 0.0806179, 0.104237, 0.158135, 0.288939", \
              "0.0690694, 0.0805134, 0.104235, 0.158198, 0.288871", \
              "0.0688744, 0.0799718, 0.10288, 0.157365, 0.289082", \
              "0.0919269, 0.102068, 0.122599, 0.169377, 0.293538", \
              "0.155176, 0.174507, 0.201285, 0.23574, 0.330655");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0563227, 0.0609501, 0.0740565, 0.102398, 0.155292", \
              "0.0545104, 0.0619704, 0.0761708, 0.102549, 0.155312", \
              "0.0538872, 0.0605457, 0.0719839, 0.10071, 0.156464", \
              "0.0594198, 0.0654875, 0.0801653, 0.103713, 0.157078", \
              "0.093003, 0.0964719, 0.109137, 0.136919, 0.190069");
          }
        }
        internal_power () {
          related_pin : "A[2]";
          rise_power ("energy_template") {
            values ( \
              "0.142868, 0.144762, 0.148087, 0.153518, 0.163383", \
              "0.142468, 0.144085, 0.147397, 0.153269, 0.163009", \
              "0.142165, 0.144233, 0.147604, 0.153198, 0.163409", \
              "0.144961, 0.147204, 0.150924, 0.157062, 0.167441", \
              "0.145786, 0.151441, 0.158546, 0.167046, 0.179269");
          }
          fall_power ("energy_template") {
            values ( \
              "0.118708, 0.119412, 0.120626, 0.122369, 0.125628", \
              "0.118169, 0.118877, 0.120039, 0.122182, 0.125131", \
              "0.117991, 0.119014, 0.120189, 0.121984, 0.125271", \
              "0.119907, 0.120766, 0.122336, 0.124308, 0.127441", \
              "0.123579, 0.124902, 0.127007, 0.129987, 0.13437");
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
              "0.150955, 0.166362, 0.195467, 0.247328, 0.345501", \
              "0.163286, 0.179625, 0.20914, 0.260298, 0.358488", \
              "0.20042, 0.216595, 0.244324, 0.296368, 0.396498", \
              "0.280926, 0.301592, 0.337223, 0.391278, 0.493526", \
              "0.375355, 0.411597, 0.47299, 0.558882, 0.678885");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.176112, 0.187645, 0.207363, 0.241367, 0.300356", \
              "0.191083, 0.202219, 0.222338, 0.256083, 0.315085", \
              "0.235308, 0.246015, 0.265379, 0.298883, 0.357727", \
              "0.352119, 0.36378, 0.385045, 0.419241, 0.479133", \
              "0.554864, 0.569687, 0.597414, 0.6431, 0.714156");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0704728, 0.0806179, 0.104237, 0.158135, 0.288939", \
              "0.0690694, 0.0805134, 0.104235, 0.158198, 0.288871", \
              "0.0688744, 0.0799718, 0.10288, 0.157365, 0.289082", \
              "0.0919269, 0.102068, 0.122599, 0.169377, 0.293538", \
              "0.155176, 0.174507, 0.201285, 0.23574, 0.330655");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0563227, 0.0609501, 0.0740565, 0.102398, 0.155292", \
              "0.0545104, 0.0619704, 0.0761708, 0.102549, 0.155312", \
              "0.0538872, 0.0605457, 0.0719839, 0.10071, 0.156464", \
              "0.0594198, 0.0654875, 0.0801653, 0.103713, 0.157078", \
              "0.093003, 0.0964719, 0.109137, 0.136919, 0.190069");
          }
        }
        internal_power () {
          related_pin : "A[3]";
          rise_power ("energy_template") {
            values ( \
              "0.142868, 0.144762, 0.148087, 0.153518, 0.163383", \
              "0.142468, 0.144085, 0.147397, 0.153269, 0.163009", \
              "0.142165, 0.144233, 0.147604, 0.153198, 0.163409", \
              "0.144961, 0.147204, 0.150924, 0.157062, 0.167441", \
              "0.145786, 0.151441, 0.158546, 0.167046, 0.179269");
          }
          fall_power ("energy_template") {
            values ( \
              "0.118708, 0.119412, 0.120626, 0.122369, 0.125628", \
              "0.118169, 0.118877, 0.120039, 0.122182, 0.125131", \
              "0.117991, 0.119014, 0.120189, 0.121984, 0.125271", \
              "0.119907, 0.120766, 0.122336, 0.124308, 0.127441", \
              "0.123579, 0.124902, 0.127007, 0.129987, 0.13437");
          }
        }
      }
    }
  }
}
