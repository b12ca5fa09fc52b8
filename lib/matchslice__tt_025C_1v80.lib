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
        capacitance : 0.00650372;
        rise_capacitance : 0.0065168;
        fall_capacitance : 0.00649063;
        max_transition : 1.5;
        min_pulse_width_high : 0.762319;
        min_pulse_width_low : 0.686236;
      }
      pin ("A[1]") {
        capacitance : 0.00650142;
        rise_capacitance : 0.00651497;
        fall_capacitance : 0.00648787;
        max_transition : 1.5;
        min_pulse_width_high : 0.762319;
        min_pulse_width_low : 0.686236;
      }
      pin ("A[2]") {
        capacitance : 0.0065016;
        rise_capacitance : 0.00651474;
        fall_capacitance : 0.00648845;
        max_transition : 1.5;
        min_pulse_width_high : 0.762319;
        min_pulse_width_low : 0.686236;
      }
      pin ("A[3]") {
        capacitance : 0.00650413;
        rise_capacitance : 0.00651717;
        fall_capacitance : 0.00649109;
        max_transition : 1.5;
        min_pulse_width_high : 0.762319;
        min_pulse_width_low : 0.686236;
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
              "0.150471, 0.16592, 0.195053, 0.246937, 0.345106", \
              "0.162806, 0.179181, 0.208732, 0.259903, 0.358095", \
              "0.199944, 0.21615, 0.243902, 0.295972, 0.396094", \
              "0.280311, 0.301045, 0.336749, 0.390831, 0.493081", \
              "0.374334, 0.410679, 0.472258, 0.55831, 0.67835");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.175693, 0.187276, 0.207028, 0.24106, 0.300066", \
              "0.190668, 0.201849, 0.222004, 0.255785, 0.314812", \
              "0.23491, 0.245654, 0.265058, 0.29857, 0.357429", \
              "0.351649, 0.36336, 0.384632, 0.418873, 0.478797", \
              "0.554111, 0.56904, 0.596828, 0.642567, 0.713677");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.070311, 0.0804594, 0.10408, 0.157959, 0.288759", \
              "0.0688804, 0.0803635, 0.10402, 0.158017, 0.288694", \
              "0.0686889, 0.0798281, 0.102747, 0.157195, 0.288912", \
              "0.0917884, 0.101977, 0.122477, 0.169141, 0.293371", \
              "0.154859, 0.17437, 0.201258, 0.235705, 0.330426");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0562434, 0.0608751, 0.0739801, 0.102302, 0.155182", \
              "0.054407, 0.0618903, 0.0760631, 0.102507, 0.155188", \
              "0.0537252, 0.0604257, 0.0718504, 0.100561, 0.15633", \
              "0.0593025, 0.0654071, 0.0801103, 0.103625, 0.156977", \
              "0.0928318, 0.0962851, 0.109, 0.136757, 0.189958");
          }
        }
        internal_power () {
          related_pin : "A[0]";
          rise_power ("energy_template") {
            values ( \
              "0.142589, 0.144489, 0.147823, 0.153257, 0.163119", \
              "0.142199, 0.14382, 0.147139, 0.153008, 0.162751", \
              "0.141906, 0.143973, 0.147346, 0.152948, 0.163154", \
              "0.1447, 0.146953, 0.150679, 0.156807, 0.167194", \
              "0.145475, 0.151161, 0.1583, 0.166808, 0.179029");
          }
          fall_power ("energy_template") {
            values ( \
              "0.118427, 0.119129, 0.120351, 0.122099, 0.125352", \
              "0.11789, 0.118601, 0.119768, 0.121913, 0.124864", \
              "0.117714, 0.118741, 0.119915, 0.121716, 0.125001", \
              "0.119626, 0.120493, 0.122063, 0.124035, 0.127174", \
              "0.123295, 0.124615, 0.126727, 0.129719, 0.1341");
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
              "0.150471, 0.16592, 0.195053, 0.246937, 0.345106", \
              "0.162806, 0.179181, 0.208732, 0.259903, 0.358095", \
              "0.199944, 0.21615, 0.243902, 0.295972, 0.396094", \
              "0.280311, 0.301045, 0.336749, 0.390831, 0.493081", \
              "0.374334, 0.410679, 0.472258, 0.55831, 0.67835");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.175693, 0.187276, 0.207028, 0.24106, 0.300066", \
              "0.190668, 0.201849, 0.222004, 0.255785, 0.314812", \
              "0.23491, 0.245654, 0.265058, 0.29857, 0.357429", \
              "0.351649, 0.36336, 0.384632, 0.418873, 0.478797", \
              "0.554111, 0.56904, 0.596828, 0.642567, 0.713677");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.070311, 0.0804594, 0.10408, 0.157959, 0.288759", \
              "0.0688804, 0.0803635, 0.10402, 0.158017, 0.288694", \
              "0.0686889, 0.0798281, 0.102747, 0.157195, 0.288912", \
              "0.0917884, 0.101977, 0.122477, 0.169141, 0.293371", \
              "0.154859, 0.17437, 0.201258, 0.235705, 0.330426");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0562434, 0.0608751, 0.0739801, 0.102302, 0.155182", \
              "0.054407, 0.0618903, 0.0760631, 0.102507, 0.155188", \
              "0.0537252, 0.0604257, 0.0718504, 0.100561, 0.15633", \
              "0.0593025, 0.0654071, 0.0801103, 0.103625, 0.156977", \
              "0.0928318, 0.0962851, 0.109, 0.136757, 0.189958");
          }
        }
        internal_power () {
          related_pin : "A[1]";
          rise_power ("energy_template") {
            values ( \
              "0.142589, 0.144489, 0.147823, 0.153257, 0.163119", \
              "0.142199, 0.14382, 0.147139, 0.153008, 0.162751", \
              "0.141906, 0.143973, 0.147346, 0.152948, 0.163154", \
              "0.1447, 0.146953, 0.150679, 0.156807, 0.167194", \
              "0.145475, 0.151161, 0.1583, 0.166808, 0.179029");
          }
          fall_power ("energy_template") {
            values ( \
              "0.118427, 0.119129, 0.120351, 0.122099, 0.125352", \
              "0.11789, 0.118601, 0.119768, 0.121913, 0.124864", \
              "0.117714, 0.118741, 0.119915, 0.121716, 0.125001", \
              "0.119626, 0.120493, 0.122063, 0.124035, 0.127174", \
              "0.123295, 0.124615, 0.126727, 0.129719, 0.1341");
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
              "0.150471, 0.16592, 0.195053, 0.246937, 0.345106", \
              "0.162806, 0.179181, 0.208732, 0.259903, 0.358095", \
              "0.199944, 0.21615, 0.243902, 0.295972, 0.396094", \
              "0.280311, 0.301045, 0.336749, 0.390831, 0.493081", \
              "0.374334, 0.410679, 0.472258, 0.55831, 0.67835");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.175693, 0.187276, 0.207028, 0.24106, 0.300066", \
              "0.190668, 0.201849, 0.222004, 0.255785, 0.314812", \
              "0.23491, 0.245654, 0.265058, 0.29857, 0.357429", \
              "0.351649, 0.36336, 0.384632, 0.418873, 0.478797", \
              "0.554111, 0.56904, 0.596828, 0.642567, 0.713677");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.070311, 0.0804594, 0.10408, 0.157959, 0.288759", \
              "0.0688804, 0.0803635, 0.10402, 0.158017, 0.288694", \
              "0.0686889, 0.0798281, 0.102747, 0.157195, 0.288912", \
              "0.0917884, 0.101977, 0.122477, 0.169141, 0.293371", \
              "0.154859, 0.17437, 0.201258, 0.235705, 0.330426");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0562434, 0.0608751, 0.0739801, 0.102302, 0.155182", \
              "0.054407, 0.0618903, 0.0760631, 0.102507, 0.155188", \
              "0.0537252, 0.0604257, 0.0718504, 0.100561, 0.15633", \
              "0.0593025, 0.0654071, 0.0801103, 0.103625, 0.156977", \
              "0.0928318, 0.0962851, 0.109, 0.136757, 0.189958");
          }
        }
        internal_power () {
          related_pin : "A[2]";
          rise_power ("energy_template") {
            values ( \
              "0.142589, 0.144489, 0.147823, 0.153257, 0.163119", \
              "0.142199, 0.14382, 0.147139, 0.153008, 0.162751", \
              "0.141906, 0.143973, 0.147346, 0.152948, 0.163154", \
              "0.1447, 0.146953, 0.150679, 0.156807, 0.167194", \
              "0.145475, 0.151161, 0.1583, 0.166808, 0.179029");
          }
          fall_power ("energy_template") {
            values ( \
              "0.118427, 0.119129, 0.120351, 0.122099, 0.125352", \
              "0.11789, 0.118601, 0.119768, 0.121913, 0.124864", \
              "0.117714, 0.118741, 0.119915, 0.121716, 0.125001", \
              "0.119626, 0.120493, 0.122063, 0.124035, 0.127174", \
              "0.123295, 0.124615, 0.126727, 0.129719, 0.1341");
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
              "0.150471, 0.16592, 0.195053, 0.246937, 0.345106", \
              "0.162806, 0.179181, 0.208732, 0.259903, 0.358095", \
              "0.199944, 0.21615, 0.243902, 0.295972, 0.396094", \
              "0.280311, 0.301045, 0.336749, 0.390831, 0.493081", \
              "0.374334, 0.410679, 0.472258, 0.55831, 0.67835");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.175693, 0.187276, 0.207028, 0.24106, 0.300066", \
              "0.190668, 0.201849, 0.222004, 0.255785, 0.314812", \
              "0.23491, 0.245654, 0.265058, 0.29857, 0.357429", \
              "0.351649, 0.36336, 0.384632, 0.418873, 0.478797", \
              "0.554111, 0.56904, 0.596828, 0.642567, 0.713677");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.070311, 0.0804594, 0.10408, 0.157959, 0.288759", \
              "0.0688804, 0.0803635, 0.10402, 0.158017, 0.288694", \
              "0.0686889, 0.0798281, 0.102747, 0.157195, 0.288912", \
              "0.0917884, 0.101977, 0.122477, 0.169141, 0.293371", \
              "0.154859, 0.17437, 0.201258, 0.235705, 0.330426");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0562434, 0.0608751, 0.0739801, 0.102302, 0.155182", \
              "0.054407, 0.0618903, 0.0760631, 0.102507, 0.155188", \
              "0.0537252, 0.0604257, 0.0718504, 0.100561, 0.15633", \
              "0.0593025, 0.0654071, 0.0801103, 0.103625, 0.156977", \
              "0.0928318, 0.0962851, 0.109, 0.136757, 0.189958");
          }
        }
        internal_power () {
          related_pin : "A[3]";
          rise_power ("energy_template") {
            values ( \
              "0.142589, 0.144489, 0.147823, 0.153257, 0.163119", \
              "0.142199, 0.14382, 0.147139, 0.153008, 0.162751", \
              "0.141906, 0.143973, 0.147346, 0.152948, 0.163154", \
              "0.1447, 0.146953, 0.150679, 0.156807, 0.167194", \
              "0.145475, 0.151161, 0.1583, 0.166808, 0.179029");
          }
          fall_power ("energy_template") {
            values ( \
              "0.118427, 0.119129, 0.120351, 0.122099, 0.125352", \
              "0.11789, 0.118601, 0.119768, 0.121913, 0.124864", \
              "0.117714, 0.118741, 0.119915, 0.121716, 0.125001", \
              "0.119626, 0.120493, 0.122063, 0.124035, 0.127174", \
              "0.123295, 0.124615, 0.126727, 0.129719, 0.1341");
          }
        }
      }
    }
  }
}
