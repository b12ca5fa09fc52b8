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
        capacitance : 0.00645287;
        rise_capacitance : 0.00646796;
        fall_capacitance : 0.00643778;
        max_transition : 1.5;
        min_pulse_width_high : 1.21462;
        min_pulse_width_low : 0.982034;
      }
      pin ("A[1]") {
        capacitance : 0.00645093;
        rise_capacitance : 0.00646569;
        fall_capacitance : 0.00643616;
        max_transition : 1.5;
        min_pulse_width_high : 1.21462;
        min_pulse_width_low : 0.982034;
      }
      pin ("A[2]") {
        capacitance : 0.00645099;
        rise_capacitance : 0.0064662;
        fall_capacitance : 0.00643579;
        max_transition : 1.5;
        min_pulse_width_high : 1.21462;
        min_pulse_width_low : 0.982034;
      }
      pin ("A[3]") {
        capacitance : 0.00645369;
        rise_capacitance : 0.00646819;
        fall_capacitance : 0.00643919;
        max_transition : 1.5;
        min_pulse_width_high : 1.21462;
        min_pulse_width_low : 0.982034;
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
              "0.231209, 0.252841, 0.293444, 0.364737, 0.492277", \
              "0.245929, 0.269276, 0.310805, 0.380544, 0.508202", \
              "0.290113, 0.312864, 0.351163, 0.422248, 0.552775", \
              "0.409703, 0.433091, 0.475984, 0.543156, 0.673622", \
              "0.635516, 0.667077, 0.723223, 0.811669, 0.954625");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.25231, 0.266592, 0.292624, 0.338953, 0.420788", \
              "0.267908, 0.282189, 0.308943, 0.354772, 0.436519", \
              "0.311754, 0.325817, 0.351504, 0.397521, 0.479713", \
              "0.437112, 0.451143, 0.47767, 0.521725, 0.60259", \
              "0.659755, 0.675653, 0.707176, 0.762007, 0.852977");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102514, 0.115275, 0.145021, 0.211288, 0.371917", \
              "0.100828, 0.115631, 0.145396, 0.211407, 0.371924", \
              "0.0985778, 0.113183, 0.142182, 0.209666, 0.372056", \
              "0.102514, 0.116976, 0.146852, 0.21096, 0.371833", \
              "0.149286, 0.164545, 0.193897, 0.251229, 0.396624");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0736466, 0.0802871, 0.099242, 0.140093, 0.217925", \
              "0.0711932, 0.0817436, 0.102052, 0.140372, 0.217988", \
              "0.0719517, 0.081365, 0.0978978, 0.138985, 0.220214", \
              "0.0699413, 0.0788377, 0.0997057, 0.134563, 0.214984", \
              "0.0992609, 0.105007, 0.123803, 0.164418, 0.243798");
          }
        }
        internal_power () {
          related_pin : "A[0]";
          rise_power ("energy_template") {
            values ( \
              "0.112681, 0.114055, 0.116283, 0.119914, 0.126553", \
              "0.1129, 0.113181, 0.116129, 0.120088, 0.126269", \
              "0.112229, 0.113494, 0.115848, 0.119745, 0.126228", \
              "0.113526, 0.11474, 0.117132, 0.121153, 0.127909", \
              "0.11681, 0.118867, 0.121858, 0.126447, 0.133742");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0953193, 0.0955977, 0.0963008, 0.0973184, 0.0995109", \
              "0.0948128, 0.0951637, 0.095871, 0.0972767, 0.0991241", \
              "0.0943975, 0.0950973, 0.0957551, 0.0968229, 0.0990121", \
              "0.0950961, 0.0955694, 0.0964997, 0.0976653, 0.0996285", \
              "0.0969454, 0.0976699, 0.0987063, 0.100231, 0.1028");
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
              "0.231209, 0.252841, 0.293444, 0.364737, 0.492277", \
              "0.245929, 0.269276, 0.310805, 0.380544, 0.508202", \
              "0.290113, 0.312864, 0.351163, 0.422248, 0.552775", \
              "0.409703, 0.433091, 0.475984, 0.543156, 0.673622", \
              "0.635516, 0.667077, 0.723223, 0.811669, 0.954625");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.25231, 0.266592, 0.292624, 0.338953, 0.420788", \
              "0.267908, 0.282189, 0.308943, 0.354772, 0.436519", \
              "0.311754, 0.325817, 0.351504, 0.397521, 0.479713", \
              "0.437112, 0.451143, 0.47767, 0.521725, 0.60259", \
              "0.659755, 0.675653, 0.707176, 0.762007, 0.852977");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102514, 0.115275, 0.145021, 0.211288, 0.371917", \
              "0.100828, 0.115631, 0.145396, 0.211407, 0.371924", \
              "0.0985778, 0.113183, 0.142182, 0.209666, 0.372056", \
              "0.102514, 0.116976, 0.146852, 0.21096, 0.371833", \
              "0.149286, 0.164545, 0.193897, 0.251229, 0.396624");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0736466, 0.0802871, 0.099242, 0.140093, 0.217925", \
              "0.0711932, 0.0817436, 0.102052, 0.140372, 0.217988", \
              "0.0719517, 0.081365, 0.0978978, 0.138985, 0.220214", \
              "0.0699413, 0.0788377, 0.0997057, 0.134563, 0.214984", \
              "0.0992609, 0.105007, 0.123803, 0.164418, 0.243798");
          }
        }
        internal_power () {
          related_pin : "A[1]";
          rise_power ("energy_template") {
            values ( \
              "0.112681, 0.114055, 0.116283, 0.119914, 0.126553", \
              "0.1129, 0.113181, 0.116129, 0.120088, 0.126269", \
              "0.112229, 0.113494, 0.115848, 0.119745, 0.126228", \
              "0.113526, 0.11474, 0.117132, 0.121153, 0.127909", \
              "0.11681, 0.118867, 0.121858, 0.126447, 0.133742");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0953193, 0.0955977, 0.0963008, 0.0973184, 0.0995109", \
              "0.0948128, 0.0951637, 0.095871, 0.0972767, 0.0991241", \
              "0.0943975, 0.0950973, 0.0957551, 0.0968229, 0.0990121", \
              "0.0950961, 0.0955694, 0.0964997, 0.0976653, 0.0996285", \
              "0.0969454, 0.0976699, 0.0987063, 0.100231, 0.1028");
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
              "0.231209, 0.252841, 0.293444, 0.364737, 0.492277", \
              "0.245929, 0.269276, 0.310805, 0.380544, 0.508202", \
              "0.290113, 0.312864, 0.351163, 0.422248, 0.552775", \
              "0.409703, 0.433091, 0.475984, 0.543156, 0.673622", \
              "0.635516, 0.667077, 0.723223, 0.811669, 0.954625");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.25231, 0.266592, 0.292624, 0.338953, 0.420788", \
              "0.267908, 0.282189, 0.308943, 0.354772, 0.436519", \
              "0.311754, 0.325817, 0.351504, 0.397521, 0.479713", \
              "0.437112, 0.451143, 0.47767, 0.521725, 0.60259", \
              "0.659755, 0.675653, 0.707176, 0.762007, 0.852977");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102514, 0.115275, 0.145021, 0.211288, 0.371917", \
              "0.100828, 0.115631, 0.145396, 0.211407, 0.371924", \
              "0.0985778, 0.113183, 0.142182, 0.209666, 0.372056", \
              "0.102514, 0.116976, 0.146852, 0.21096, 0.371833", \
              "0.149286, 0.164545, 0.193897, 0.251229, 0.396624");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0736466, 0.0802871, 0.099242, 0.140093, 0.217925", \
              "0.0711932, 0.0817436, 0.102052, 0.140372, 0.217988", \
              "0.0719517, 0.081365, 0.0978978, 0.138985, 0.220214", \
              "0.0699413, 0.0788377, 0.0997057, 0.134563, 0.214984", \
              "0.0992609, 0.105007, 0.123803, 0.164418, 0.243798");
          }
        }
        internal_power () {
          related_pin : "A[2]";
          rise_power ("energy_template") {
            values ( \
              "0.112681, 0.114055, 0.116283, 0.119914, 0.126553", \
              "0.1129, 0.113181, 0.116129, 0.120088, 0.126269", \
              "0.112229, 0.113494, 0.115848, 0.119745, 0.126228", \
              "0.113526, 0.11474, 0.117132, 0.121153, 0.127909", \
              "0.11681, 0.118867, 0.121858, 0.126447, 0.133742");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0953193, 0.0955977, 0.0963008, 0.0973184, 0.0995109", \
              "0.0948128, 0.0951637, 0.095871, 0.0972767, 0.0991241", \
              "0.0943975, 0.0950973, 0.0957551, 0.0968229, 0.0990121", \
              "0.0950961, 0.0955694, 0.0964997, 0.0976653, 0.0996285", \
              "0.0969454, 0.0976699, 0.0987063, 0.100231, 0.1028");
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
              "0.231209, 0.252841, 0.293444, 0.364737, 0.492277", \
              "0.245929, 0.269276, 0.310805, 0.380544, 0.508202", \
              "0.290113, 0.312864, 0.351163, 0.422248, 0.552775", \
              "0.409703, 0.433091, 0.475984, 0.543156, 0.673622", \
              "0.635516, 0.667077, 0.723223, 0.811669, 0.954625");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.25231, 0.266592, 0.292624, 0.338953, 0.420788", \
              "0.267908, 0.282189, 0.308943, 0.354772, 0.436519", \
              "0.311754, 0.325817, 0.351504, 0.397521, 0.479713", \
              "0.437112, 0.451143, 0.47767, 0.521725, 0.60259", \
              "0.659755, 0.675653, 0.707176, 0.762007, 0.852977");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102514, 0.115275, 0.145021, 0.211288, 0.371917", \
              "0.100828, 0.115631, 0.145396, 0.211407, 0.371924", \
              "0.0985778, 0.113183, 0.142182, 0.209666, 0.372056", \
              "0.102514, 0.116976, 0.146852, 0.21096, 0.371833", \
              "0.149286, 0.164545, 0.193897, 0.251229, 0.396624");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0736466, 0.0802871, 0.099242, 0.140093, 0.217925", \
              "0.0711932, 0.0817436, 0.102052, 0.140372, 0.217988", \
              "0.0719517, 0.081365, 0.0978978, 0.138985, 0.220214", \
              "0.0699413, 0.0788377, 0.0997057, 0.134563, 0.214984", \
              "0.0992609, 0.105007, 0.123803, 0.164418, 0.243798");
          }
        }
        internal_power () {
          related_pin : "A[3]";
          rise_power ("energy_template") {
            values ( \
              "0.112681, 0.114055, 0.116283, 0.119914, 0.126553", \
              "0.1129, 0.113181, 0.116129, 0.120088, 0.126269", \
              "0.112229, 0.113494, 0.115848, 0.119745, 0.126228", \
              "0.113526, 0.11474, 0.117132, 0.121153, 0.127909", \
              "0.11681, 0.118867, 0.121858, 0.126447, 0.133742");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0953193, 0.0955977, 0.0963008, 0.0973184, 0.0995109", \
              "0.0948128, 0.0951637, 0.095871, 0.0972767, 0.0991241", \
              "0.0943975, 0.0950973, 0.0957551, 0.0968229, 0.0990121", \
              "0.0950961, 0.0955694, 0.0964997, 0.0976653, 0.0996285", \
              "0.0969454, 0.0976699, 0.0987063, 0.100231, 0.1028");
          }
        }
      }
    }
  }
}
