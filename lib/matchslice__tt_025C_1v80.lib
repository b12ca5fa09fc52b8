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
    cell_leakage_power : 4.67734;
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
      value : 5.72191;
    }
    leakage_power () {
      when : "!A[0]&!A[1]&A[2]&A[3]";
      value : 4.67734;
    }
    leakage_power () {
      when : "!A[0]&A[1]&!A[2]&!A[3]";
      value : 5.72191;
    }
    leakage_power () {
      when : "!A[0]&A[1]&!A[2]&A[3]";
      value : 4.67734;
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
      value : 4.67734;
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
      value : 4.67734;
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
        capacitance : 0.00649221;
        rise_capacitance : 0.00650532;
        fall_capacitance : 0.00647909;
        max_transition : 1.5;
        min_pulse_width_high : 0.762067;
        min_pulse_width_low : 0.686075;
      }
      pin ("A[1]") {
        capacitance : 0.00649044;
        rise_capacitance : 0.00650363;
        fall_capacitance : 0.00647725;
        max_transition : 1.5;
        min_pulse_width_high : 0.762067;
        min_pulse_width_low : 0.686075;
      }
      pin ("A[2]") {
        capacitance : 0.00648989;
        rise_capacitance : 0.006503;
        fall_capacitance : 0.00647678;
        max_transition : 1.5;
        min_pulse_width_high : 0.762067;
        min_pulse_width_low : 0.686075;
      }
      pin ("A[3]") {
        capacitance : 0.00649244;
        rise_capacitance : 0.00650558;
        fall_capacitance : 0.0064793;
        max_transition : 1.5;
        min_pulse_width_high : 0.762067;
        min_pulse_width_low : 0.686075;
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
              "0.150328, 0.165814, 0.194996, 0.246846, 0.345034", \
              "0.162714, 0.17908, 0.208627, 0.259804, 0.35804", \
              "0.199849, 0.216054, 0.243809, 0.295876, 0.396038", \
              "0.280165, 0.300968, 0.336659, 0.390731, 0.493026", \
              "0.374159, 0.410471, 0.472114, 0.558157, 0.678263");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.175601, 0.18718, 0.20697, 0.241011, 0.299994", \
              "0.190602, 0.201768, 0.221941, 0.255724, 0.314731", \
              "0.234842, 0.245559, 0.26496, 0.298522, 0.357383", \
              "0.351525, 0.363239, 0.384541, 0.418776, 0.478702", \
              "0.553915, 0.568866, 0.596645, 0.642411, 0.713557");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0702613, 0.0804038, 0.104075, 0.157902, 0.288755", \
              "0.0689025, 0.080329, 0.104005, 0.157938, 0.288692", \
              "0.0686724, 0.0798099, 0.102708, 0.157196, 0.288909", \
              "0.0917619, 0.101937, 0.122473, 0.169113, 0.293364", \
              "0.154766, 0.174284, 0.201202, 0.235634, 0.330454");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0562115, 0.0608362, 0.073876, 0.102255, 0.155126", \
              "0.054396, 0.0618312, 0.07598, 0.102508, 0.155172", \
              "0.0537122, 0.0603802, 0.0718836, 0.100492, 0.156333", \
              "0.0592709, 0.0653272, 0.0800889, 0.103552, 0.156936", \
              "0.0926977, 0.0963144, 0.108925, 0.136674, 0.189967");
          }
        }
        internal_power () {
          related_pin : "A[0]";
          rise_power ("energy_template") {
            values ( \
              "0.142517, 0.144417, 0.147732, 0.153157, 0.163045", \
              "0.142108, 0.143737, 0.147042, 0.152937, 0.162675", \
              "0.141824, 0.143901, 0.147277, 0.152862, 0.163084", \
              "0.14463, 0.146887, 0.150614, 0.156739, 0.167123", \
              "0.145398, 0.151091, 0.158233, 0.166728, 0.178963");
          }
          fall_power ("energy_template") {
            values ( \
              "0.11832, 0.119028, 0.120245, 0.121999, 0.125254", \
              "0.11778, 0.118494, 0.119662, 0.121809, 0.124769", \
              "0.117611, 0.118633, 0.11981, 0.121611, 0.124892", \
              "0.119523, 0.12039, 0.121955, 0.123932, 0.127073", \
              "0.123187, 0.124514, 0.126625, 0.129613, 0.13399");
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
              "0.150328, 0.165814, 0.194996, 0.246846, 0.345034", \
              "0.162714, 0.17908, 0.208627, 0.259804, 0.35804", \
              "0.199849, 0.216054, 0.243809, 0.295876, 0.396038", \
              "0.280165, 0.300968, 0.336659, 0.390731, 0.493026", \
              "0.374159, 0.410471, 0.472114, 0.558157, 0.678263");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.175601, 0.18718, 0.20697, 0.241011, 0.299994", \
              "0.190602, 0.201768, 0.221941, 0.255724, 0.314731", \
              "0.234842, 0.245559, 0.26496, 0.298522, 0.357383", \
              "0.351525, 0.363239, 0.384541, 0.418776, 0.478702", \
              "0.553915, 0.568866, 0.596645, 0.642411, 0.713557");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0702613, 0.0804038, 0.104075, 0.157902, 0.288755", \
              "0.0689025, 0.080329, 0.104005, 0.157938, 0.288692", \
              "0.0686724, 0.0798099, 0.102708, 0.157196, 0.288909", \
              "0.0917619, 0.101937, 0.122473, 0.169113, 0.293364", \
              "0.154766, 0.174284, 0.201202, 0.235634, 0.330454");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0562115, 0.0608362, 0.073876, 0.102255, 0.155126", \
              "0.054396, 0.0618312, 0.07598, 0.102508, 0.155172", \
              "0.0537122, 0.0603802, 0.0718836, 0.100492, 0.156333", \
              "0.0592709, 0.0653272, 0.0800889, 0.103552, 0.156936", \
              "0.0926977, 0.0963144, 0.108925, 0.136674, 0.189967");
          }
        }
        internal_power () {
          related_pin : "A[1]";
          rise_power ("energy_template") {
            values ( \
              "0.142517, 0.144417, 0.147732, 0.153157, 0.163045", \
              "0.142108, 0.143737, 0.147042, 0.152937, 0.162675", \
              "0.141824, 0.143901, 0.147277, 0.152862, 0.163084", \
              "0.14463, 0.146887, 0.150614, 0.156739, 0.167123", \
              "0.145398, 0.151091, 0.158233, 0.166728, 0.178963");
          }
          fall_power ("energy_template") {
            values ( \
              "0.11832, 0.119028, 0.120245, 0.121999, 0.125254", \
              "0.11778, 0.118494, 0.119662, 0.121809, 0.124769", \
              "0.117611, 0.118633, 0.11981, 0.121611, 0.124892", \
              "0.119523, 0.12039, 0.121955, 0.123932, 0.127073", \
              "0.123187, 0.124514, 0.126625, 0.129613, 0.13399");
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
              "0.150328, 0.165814, 0.194996, 0.246846, 0.345034", \
              "0.162714, 0.17908, 0.208627, 0.259804, 0.35804", \
              "0.199849, 0.216054, 0.243809, 0.295876, 0.396038", \
              "0.280165, 0.300968, 0.336659, 0.390731, 0.493026", \
              "0.374159, 0.410471, 0.472114, 0.558157, 0.678263");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.175601, 0.18718, 0.20697, 0.241011, 0.299994", \
              "0.190602, 0.201768, 0.221941, 0.255724, 0.314731", \
              "0.234842, 0.245559, 0.26496, 0.298522, 0.357383", \
              "0.351525, 0.363239, 0.384541, 0.418776, 0.478702", \
              "0.553915, 0.568866, 0.596645, 0.642411, 0.713557");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0702613, 0.0804038, 0.104075, 0.157902, 0.288755", \
              "0.0689025, 0.080329, 0.104005, 0.157938, 0.288692", \
              "0.0686724, 0.0798099, 0.102708, 0.157196, 0.288909", \
              "0.0917619, 0.101937, 0.122473, 0.169113, 0.293364", \
              "0.154766, 0.174284, 0.201202, 0.235634, 0.330454");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0562115, 0.0608362, 0.073876, 0.102255, 0.155126", \
              "0.054396, 0.0618312, 0.07598, 0.102508, 0.155172", \
              "0.0537122, 0.0603802, 0.0718836, 0.100492, 0.156333", \
              "0.0592709, 0.0653272, 0.0800889, 0.103552, 0.156936", \
              "0.0926977, 0.0963144, 0.108925, 0.136674, 0.189967");
          }
        }
        internal_power () {
          related_pin : "A[2]";
          rise_power ("energy_template") {
            values ( \
              "0.142517, 0.144417, 0.147732, 0.153157, 0.163045", \
              "0.142108, 0.143737, 0.147042, 0.152937, 0.162675", \
              "0.141824, 0.143901, 0.147277, 0.152862, 0.163084", \
              "0.14463, 0.146887, 0.150614, 0.156739, 0.167123", \
              "0.145398, 0.151091, 0.158233, 0.166728, 0.178963");
          }
          fall_power ("energy_template") {
            values ( \
              "0.11832, 0.119028, 0.120245, 0.121999, 0.125254", \
              "0.11778, 0.118494, 0.119662, 0.121809, 0.124769", \
              "0.117611, 0.118633, 0.11981, 0.121611, 0.124892", \
              "0.119523, 0.12039, 0.121955, 0.123932, 0.127073", \
              "0.123187, 0.124514, 0.126625, 0.129613, 0.13399");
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
              "0.150328, 0.165814, 0.194996, 0.246846, 0.345034", \
              "0.162714, 0.17908, 0.208627, 0.259804, 0.35804", \
              "0.199849, 0.216054, 0.243809, 0.295876, 0.396038", \
              "0.280165, 0.300968, 0.336659, 0.390731, 0.493026", \
              "0.374159, 0.410471, 0.472114, 0.558157, 0.678263");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.175601, 0.18718, 0.20697, 0.241011, 0.299994", \
              "0.190602, 0.201768, 0.221941, 0.255724, 0.314731", \
              "0.234842, 0.245559, 0.26496, 0.298522, 0.357383", \
              "0.351525, 0.363239, 0.384541, 0.418776, 0.478702", \
              "0.553915, 0.568866, 0.596645, 0.642411, 0.713557");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.0702613, 0.0804038, 0.104075, 0.157902, 0.288755", \
              "0.0689025, 0.080329, 0.104005, 0.157938, 0.288692", \
              "0.0686724, 0.0798099, 0.102708, 0.157196, 0.288909", \
              "0.0917619, 0.101937, 0.122473, 0.169113, 0.293364", \
              "0.154766, 0.174284, 0.201202, 0.235634, 0.330454");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0562115, 0.0608362, 0.073876, 0.102255, 0.155126", \
              "0.054396, 0.0618312, 0.07598, 0.102508, 0.155172", \
              "0.0537122, 0.0603802, 0.0718836, 0.100492, 0.156333", \
              "0.0592709, 0.0653272, 0.0800889, 0.103552, 0.156936", \
              "0.0926977, 0.0963144, 0.108925, 0.136674, 0.189967");
          }
        }
        internal_power () {
          related_pin : "A[3]";
          rise_power ("energy_template") {
            values ( \
              "0.142517, 0.144417, 0.147732, 0.153157, 0.163045", \
              "0.142108, 0.143737, 0.147042, 0.152937, 0.162675", \
              "0.141824, 0.143901, 0.147277, 0.152862, 0.163084", \
              "0.14463, 0.146887, 0.150614, 0.156739, 0.167123", \
              "0.145398, 0.151091, 0.158233, 0.166728, 0.178963");
          }
          fall_power ("energy_template") {
            values ( \
              "0.11832, 0.119028, 0.120245, 0.121999, 0.125254", \
              "0.11778, 0.118494, 0.119662, 0.121809, 0.124769", \
              "0.117611, 0.118633, 0.11981, 0.121611, 0.124892", \
              "0.119523, 0.12039, 0.121955, 0.123932, 0.127073", \
              "0.123187, 0.124514, 0.126625, 0.129613, 0.13399");
          }
        }
      }
    }
  }
}
