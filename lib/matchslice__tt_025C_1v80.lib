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
    area : 307.795;
    cell_leakage_power : 4.67733;
    leakage_power () {
      when : "!A[0]&!A[1]&!A[2]&!A[3]";
      value : 6.76648;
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
      value : 5.7219;
    }
    leakage_power () {
      when : "!A[0]&A[1]&!A[2]&A[3]";
      value : 4.67733;
    }
    leakage_power () {
      when : "!A[0]&A[1]&A[2]&!A[3]";
      value : 4.67733;
    }
    leakage_power () {
      when : "!A[0]&A[1]&A[2]&A[3]";
      value : 3.63276;
    }
    leakage_power () {
      when : "A[0]&!A[1]&!A[2]&!A[3]";
      value : 5.7219;
    }
    leakage_power () {
      when : "A[0]&!A[1]&!A[2]&A[3]";
      value : 4.67733;
    }
    leakage_power () {
      when : "A[0]&!A[1]&A[2]&!A[3]";
      value : 4.67733;
    }
    leakage_power () {
      when : "A[0]&!A[1]&A[2]&A[3]";
      value : 3.63275;
    }
    leakage_power () {
      when : "A[0]&A[1]&!A[2]&!A[3]";
      value : 4.67733;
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
        capacitance : 0.00484391;
        rise_capacitance : 0.00485823;
        fall_capacitance : 0.0048296;
        max_transition : 1.5;
        min_pulse_width_high : 0.724581;
        min_pulse_width_low : 0.722196;
      }
      pin ("A[1]") {
        capacitance : 0.00484432;
        rise_capacitance : 0.0048588;
        fall_capacitance : 0.00482984;
        max_transition : 1.5;
        min_pulse_width_high : 0.724581;
        min_pulse_width_low : 0.722196;
      }
      pin ("A[2]") {
        capacitance : 0.00484411;
        rise_capacitance : 0.00485856;
        fall_capacitance : 0.00482966;
        max_transition : 1.5;
        min_pulse_width_high : 0.724581;
        min_pulse_width_low : 0.722196;
      }
      pin ("A[3]") {
        capacitance : 0.00484434;
        rise_capacitance : 0.00485882;
        fall_capacitance : 0.00482986;
        max_transition : 1.5;
        min_pulse_width_high : 0.724581;
        min_pulse_width_low : 0.722196;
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
              "0.139169, 0.1557, 0.185724, 0.239557, 0.341738", \
              "0.151822, 0.169192, 0.19996, 0.252729, 0.354932", \
              "0.188598, 0.205853, 0.235335, 0.289425, 0.393264", \
              "0.259561, 0.284787, 0.325554, 0.38337, 0.489261", \
              "0.31993, 0.361802, 0.440152, 0.542068, 0.669934");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.15751, 0.173809, 0.198792, 0.237326, 0.300087", \
              "0.17317, 0.188669, 0.213746, 0.251967, 0.314568", \
              "0.219615, 0.234022, 0.25726, 0.2944, 0.356863", \
              "0.329014, 0.344972, 0.371013, 0.410157, 0.47462", \
              "0.508723, 0.529932, 0.566535, 0.621447, 0.70124");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0739023, 0.0840516, 0.107985, 0.163262, 0.298291", \
              "0.0724353, 0.0838631, 0.107826, 0.163254, 0.298325", \
              "0.075, 0.0852233, 0.107875, 0.163135, 0.298685", \
              "0.111141, 0.120432, 0.136762, 0.179044, 0.303927", \
              "0.170888, 0.203095, 0.238402, 0.267289, 0.34901");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0671359, 0.0735572, 0.0850512, 0.110376, 0.162442", \
              "0.0654974, 0.0736341, 0.0864562, 0.109912, 0.162312", \
              "0.0625395, 0.0692284, 0.0800031, 0.106799, 0.162841", \
              "0.0713474, 0.077757, 0.0910062, 0.112922, 0.165962", \
              "0.101856, 0.11108, 0.12644, 0.153671, 0.205167");
          }
        }
        internal_power () {
          related_pin : "A[0]";
          rise_power ("energy_template") {
            values ( \
              "0.146783, 0.148598, 0.151883, 0.157338, 0.167426", \
              "0.146393, 0.148155, 0.151459, 0.157327, 0.167201", \
              "0.146478, 0.148644, 0.151978, 0.157541, 0.167917", \
              "0.14874, 0.151293, 0.155407, 0.161597, 0.172064", \
              "0.143064, 0.151454, 0.161561, 0.171347, 0.183895");
          }
          fall_power ("energy_template") {
            values ( \
              "0.104417, 0.105388, 0.106912, 0.108922, 0.112544", \
              "0.104028, 0.104968, 0.106378, 0.108875, 0.112172", \
              "0.104034, 0.105284, 0.106721, 0.10875, 0.112374", \
              "0.105703, 0.106828, 0.108692, 0.11102, 0.114514", \
              "0.107251, 0.109285, 0.112214, 0.115928, 0.120985");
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
              "0.139169, 0.1557, 0.185724, 0.239557, 0.341738", \
              "0.151822, 0.169192, 0.19996, 0.252729, 0.354932", \
              "0.188598, 0.205853, 0.235335, 0.289425, 0.393264", \
              "0.259561, 0.284787, 0.325554, 0.38337, 0.489261", \
              "0.31993, 0.361802, 0.440152, 0.542068, 0.669934");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.15751, 0.173809, 0.198792, 0.237326, 0.300087", \
              "0.17317, 0.188669, 0.213746, 0.251967, 0.314568", \
              "0.219615, 0.234022, 0.25726, 0.2944, 0.356863", \
              "0.329014, 0.344972, 0.371013, 0.410157, 0.47462", \
              "0.508723, 0.529932, 0.566535, 0.621447, 0.70124");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0739023, 0.0840516, 0.107985, 0.163262, 0.298291", \
              "0.0724353, 0.0838631, 0.107826, 0.163254, 0.298325", \
              "0.075, 0.0852233, 0.107875, 0.163135, 0.298685", \
              "0.111141, 0.120432, 0.136762, 0.179044, 0.303927", \
              "0.170888, 0.203095, 0.238402, 0.267289, 0.34901");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0671359, 0.0735572, 0.0850512, 0.110376, 0.162442", \
              "0.0654974, 0.0736341, 0.0864562, 0.109912, 0.162312", \
              "0.0625395, 0.0692284, 0.0800031, 0.106799, 0.162841", \
              "0.0713474, 0.077757, 0.0910062, 0.112922, 0.165962", \
              "0.101856, 0.11108, 0.12644, 0.153671, 0.205167");
          }
        }
        internal_power () {
          related_pin : "A[1]";
          rise_power ("energy_template") {
            values ( \
              "0.146783, 0.148598, 0.151883, 0.157338, 0.167426", \
              "0.146393, 0.148155, 0.151459, 0.157327, 0.167201", \
              "0.146478, 0.148644, 0.151978, 0.157541, 0.167917", \
              "0.14874, 0.151293, 0.155407, 0.161597, 0.172064", \
              "0.143064, 0.151454, 0.161561, 0.171347, 0.183895");
          }
          fall_power ("energy_template") {
            values ( \
              "0.104417, 0.105388, 0.106912, 0.108922, 0.112544", \
              "0.104028, 0.104968, 0.106378, 0.108875, 0.112172", \
              "0.104034, 0.105284, 0.106721, 0.10875, 0.112374", \
              "0.105703, 0.106828, 0.108692, 0.11102, 0.114514", \
              "0.107251, 0.109285, 0.112214, 0.115928, 0.120985");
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
              "0.139169, 0.1557, 0.185724, 0.239557, 0.341738", \
              "0.151822, 0.169192, 0.19996, 0.252729, 0.354932", \
              "0.188598, 0.205853, 0.235335, 0.289425, 0.393264", \
              "0.259561, 0.284787, 0.325554, 0.38337, 0.489261", \
              "0.31993, 0.361802, 0.440152, 0.542068, 0.669934");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.15751, 0.173809, 0.198792, 0.237326, 0.300087", \
              "0.17317, 0.188669, 0.213746, 0.251967, 0.314568", \
              "0.219615, 0.234022, 0.25726, 0.2944, 0.356863", \
              "0.329014, 0.344972, 0.371013, 0.410157, 0.47462", \
              "0.508723, 0.529932, 0.566535, 0.621447, 0.70124");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0739023, 0.0840516, 0.107985, 0.163262, 0.298291", \
              "0.0724353, 0.0838631, 0.107826, 0.163254, 0.298325", \
              "0.075, 0.0852233, 0.107875, 0.163135, 0.298685", \
              "0.111141, 0.120432, 0.136762, 0.179044, 0.303927", \
              "0.170888, 0.203095, 0.238402, 0.267289, 0.34901");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0671359, 0.0735572, 0.0850512, 0.110376, 0.162442", \
              "0.0654974, 0.0736341, 0.0864562, 0.109912, 0.162312", \
              "0.0625395, 0.0692284, 0.0800031, 0.106799, 0.162841", \
              "0.0713474, 0.077757, 0.0910062, 0.112922, 0.165962", \
              "0.101856, 0.11108, 0.12644, 0.153671, 0.205167");
          }
        }
        internal_power () {
          related_pin : "A[2]";
          rise_power ("energy_template") {
            values ( \
              "0.146783, 0.148598, 0.151883, 0.157338, 0.167426", \
              "0.146393, 0.148155, 0.151459, 0.157327, 0.167201", \
              "0.146478, 0.148644, 0.151978, 0.157541, 0.167917", \
              "0.14874, 0.151293, 0.155407, 0.161597, 0.172064", \
              "0.143064, 0.151454, 0.161561, 0.171347, 0.183895");
          }
          fall_power ("energy_template") {
            values ( \
              "0.104417, 0.105388, 0.106912, 0.108922, 0.112544", \
              "0.104028, 0.104968, 0.106378, 0.108875, 0.112172", \
              "0.104034, 0.105284, 0.106721, 0.10875, 0.112374", \
              "0.105703, 0.106828, 0.108692, 0.11102, 0.114514", \
              "0.107251, 0.109285, 0.112214, 0.115928, 0.120985");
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
              "0.139169, 0.1557, 0.185724, 0.239557, 0.341738", \
              "0.151822, 0.169192, 0.19996, 0.252729, 0.354932", \
              "0.188598, 0.205853, 0.235335, 0.289425, 0.393264", \
              "0.259561, 0.284787, 0.325554, 0.38337, 0.489261", \
              "0.31993, 0.361802, 0.440152, 0.542068, 0.669934");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.15751, 0.173809, 0.198792, 0.237326, 0.300087", \
              "0.17317, 0.188669, 0.213746, 0.251967, 0.314568", \
              "0.219615, 0.234022, 0.25726, 0.2944, 0.356863", \
              "0.329014, 0.344972, 0.371013, 0.410157, 0.47462", \
              "0.508723, 0.529932, 0.566535, 0.621447, 0.70124");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0739023, 0.0840516, 0.107985, 0.163262, 0.298291", \
              "0.0724353, 0.0838631, 0.107826, 0.163254, 0.298325", \
              "0.075, 0.0852233, 0.107875, 0.163135, 0.298685", \
              "0.111141, 0.120432, 0.136762, 0.179044, 0.303927", \
              "0.170888, 0.203095, 0.238402, 0.267289, 0.34901");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0671359, 0.0735572, 0.0850512, 0.110376, 0.162442", \
              "0.0654974, 0.0736341, 0.0864562, 0.109912, 0.162312", \
              "0.0625395, 0.0692284, 0.0800031, 0.106799, 0.162841", \
              "0.0713474, 0.077757, 0.0910062, 0.112922, 0.165962", \
              "0.101856, 0.11108, 0.12644, 0.153671, 0.205167");
          }
        }
        internal_power () {
          related_pin : "A[3]";
          rise_power ("energy_template") {
            values ( \
              "0.146783, 0.148598, 0.151883, 0.157338, 0.167426", \
              "0.146393, 0.148155, 0.151459, 0.157327, 0.167201", \
              "0.146478, 0.148644, 0.151978, 0.157541, 0.167917", \
              "0.14874, 0.151293, 0.155407, 0.161597, 0.172064", \
              "0.143064, 0.151454, 0.161561, 0.171347, 0.183895");
          }
          fall_power ("energy_template") {
            values ( \
              "0.104417, 0.105388, 0.106912, 0.108922, 0.112544", \
              "0.104028, 0.104968, 0.106378, 0.108875, 0.112172", \
              "0.104034, 0.105284, 0.106721, 0.10875, 0.112374", \
              "0.105703, 0.106828, 0.108692, 0.11102, 0.114514", \
              "0.107251, 0.109285, 0.112214, 0.115928, 0.120985");
          }
        }
      }
    }
  }
}
