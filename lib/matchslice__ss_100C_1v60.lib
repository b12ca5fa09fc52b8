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
        capacitance : 0.00641793;
        rise_capacitance : 0.0064327;
        fall_capacitance : 0.00640316;
        max_transition : 1.5;
        min_pulse_width_high : 1.21334;
        min_pulse_width_low : 0.981328;
      }
      pin ("A[1]") {
        capacitance : 0.00641554;
        rise_capacitance : 0.00643039;
        fall_capacitance : 0.00640069;
        max_transition : 1.5;
        min_pulse_width_high : 1.21334;
        min_pulse_width_low : 0.981328;
      }
      pin ("A[2]") {
        capacitance : 0.00641598;
        rise_capacitance : 0.00643085;
        fall_capacitance : 0.00640111;
        max_transition : 1.5;
        min_pulse_width_high : 1.21334;
        min_pulse_width_low : 0.981328;
      }
      pin ("A[3]") {
        capacitance : 0.00641783;
        rise_capacitance : 0.00643225;
        fall_capacitance : 0.0064034;
        max_transition : 1.5;
        min_pulse_width_high : 1.21334;
        min_pulse_width_low : 0.981328;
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
              "0.23049, 0.252181, 0.292811, 0.364158, 0.491695", \
              "0.245214, 0.268613, 0.310202, 0.379966, 0.507619", \
              "0.289421, 0.312215, 0.350571, 0.421676, 0.552199", \
              "0.408962, 0.43239, 0.475353, 0.542557, 0.673029", \
              "0.634448, 0.666137, 0.722398, 0.81096, 0.953932");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.251753, 0.266086, 0.292163, 0.338541, 0.420381", \
              "0.267346, 0.281675, 0.308482, 0.354358, 0.436117", \
              "0.311216, 0.325312, 0.351035, 0.397106, 0.479324", \
              "0.43655, 0.450594, 0.477181, 0.521278, 0.602162", \
              "0.658957, 0.67493, 0.706468, 0.761358, 0.852382");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102315, 0.115164, 0.144835, 0.211013, 0.371684", \
              "0.100585, 0.115445, 0.145167, 0.21119, 0.371686", \
              "0.0984191, 0.112985, 0.142058, 0.209508, 0.37181", \
              "0.102301, 0.116832, 0.146655, 0.210699, 0.371594", \
              "0.149012, 0.164438, 0.193785, 0.251073, 0.396425");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0734627, 0.0800366, 0.0990319, 0.139934, 0.21776", \
              "0.071056, 0.0816333, 0.101881, 0.140221, 0.217815", \
              "0.0717508, 0.081256, 0.0976502, 0.138847, 0.220061", \
              "0.0697756, 0.0786601, 0.0996206, 0.134405, 0.214783", \
              "0.0990781, 0.104823, 0.123412, 0.164264, 0.243602");
          }
        }
        internal_power () {
          related_pin : "A[0]";
          rise_power ("energy_template") {
            values ( \
              "0.11247, 0.113848, 0.116077, 0.119715, 0.126356", \
              "0.112693, 0.112978, 0.115928, 0.119886, 0.126074", \
              "0.11203, 0.113293, 0.115648, 0.119551, 0.126039", \
              "0.113329, 0.114548, 0.116941, 0.12096, 0.127723", \
              "0.11661, 0.118676, 0.121674, 0.126264, 0.133559");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0950931, 0.0953732, 0.0960821, 0.0971038, 0.0992905", \
              "0.0945912, 0.0949433, 0.0956542, 0.0970627, 0.0989107", \
              "0.0941795, 0.0948807, 0.0955367, 0.0966118, 0.0988005", \
              "0.0948782, 0.0953552, 0.0962866, 0.0974492, 0.0994158", \
              "0.096731, 0.0974485, 0.0984905, 0.100016, 0.102587");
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
              "0.23049, 0.252181, 0.292811, 0.364158, 0.491695", \
              "0.245214, 0.268613, 0.310202, 0.379966, 0.507619", \
              "0.289421, 0.312215, 0.350571, 0.421676, 0.552199", \
              "0.408962, 0.43239, 0.475353, 0.542557, 0.673029", \
              "0.634448, 0.666137, 0.722398, 0.81096, 0.953932");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.251753, 0.266086, 0.292163, 0.338541, 0.420381", \
              "0.267346, 0.281675, 0.308482, 0.354358, 0.436117", \
              "0.311216, 0.325312, 0.351035, 0.397106, 0.479324", \
              "0.43655, 0.450594, 0.477181, 0.521278, 0.602162", \
              "0.658957, 0.67493, 0.706468, 0.761358, 0.852382");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102315, 0.115164, 0.144835, 0.211013, 0.371684", \
              "0.100585, 0.115445, 0.145167, 0.21119, 0.371686", \
              "0.0984191, 0.112985, 0.142058, 0.209508, 0.37181", \
              "0.102301, 0.116832, 0.146655, 0.210699, 0.371594", \
              "0.149012, 0.164438, 0.193785, 0.251073, 0.396425");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0734627, 0.0800366, 0.0990319, 0.139934, 0.21776", \
              "0.071056, 0.0816333, 0.101881, 0.140221, 0.217815", \
              "0.0717508, 0.081256, 0.0976502, 0.138847, 0.220061", \
              "0.0697756, 0.0786601, 0.0996206, 0.134405, 0.214783", \
              "0.0990781, 0.104823, 0.123412, 0.164264, 0.243602");
          }
        }
        internal_power () {
          related_pin : "A[1]";
          rise_power ("energy_template") {
            values ( \
              "0.11247, 0.113848, 0.116077, 0.119715, 0.126356", \
              "0.112693, 0.112978, 0.115928, 0.119886, 0.126074", \
              "0.11203, 0.113293, 0.115648, 0.119551, 0.126039", \
              "0.113329, 0.114548, 0.116941, 0.12096, 0.127723", \
              "0.11661, 0.118676, 0.121674, 0.126264, 0.133559");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0950931, 0.0953732, 0.0960821, 0.0971038, 0.0992905", \
              "0.0945912, 0.0949433, 0.0956542, 0.0970627, 0.0989107", \
              "0.0941795, 0.0948807, 0.0955367, 0.0966118, 0.0988005", \
              "0.0948782, 0.0953552, 0.0962866, 0.0974492, 0.0994158", \
              "0.096731, 0.0974485, 0.0984905, 0.100016, 0.102587");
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
              "0.23049, 0.252181, 0.292811, 0.364158, 0.491695", \
              "0.245214, 0.268613, 0.310202, 0.379966, 0.507619", \
              "0.289421, 0.312215, 0.350571, 0.421676, 0.552199", \
              "0.408962, 0.43239, 0.475353, 0.542557, 0.673029", \
              "0.634448, 0.666137, 0.722398, 0.81096, 0.953932");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.251753, 0.266086, 0.292163, 0.338541, 0.420381", \
              "0.267346, 0.281675, 0.308482, 0.354358, 0.436117", \
              "0.311216, 0.325312, 0.351035, 0.397106, 0.479324", \
              "0.43655, 0.450594, 0.477181, 0.521278, 0.602162", \
              "0.658957, 0.67493, 0.706468, 0.761358, 0.852382");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102315, 0.115164, 0.144835, 0.211013, 0.371684", \
              "0.100585, 0.115445, 0.145167, 0.21119, 0.371686", \
              "0.0984191, 0.112985, 0.142058, 0.209508, 0.37181", \
              "0.102301, 0.116832, 0.146655, 0.210699, 0.371594", \
              "0.149012, 0.164438, 0.193785, 0.251073, 0.396425");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0734627, 0.0800366, 0.0990319, 0.139934, 0.21776", \
              "0.071056, 0.0816333, 0.101881, 0.140221, 0.217815", \
              "0.0717508, 0.081256, 0.0976502, 0.138847, 0.220061", \
              "0.0697756, 0.0786601, 0.0996206, 0.134405, 0.214783", \
              "0.0990781, 0.104823, 0.123412, 0.164264, 0.243602");
          }
        }
        internal_power () {
          related_pin : "A[2]";
          rise_power ("energy_template") {
            values ( \
              "0.11247, 0.113848, 0.116077, 0.119715, 0.126356", \
              "0.112693, 0.112978, 0.115928, 0.119886, 0.126074", \
              "0.11203, 0.113293, 0.115648, 0.119551, 0.126039", \
              "0.113329, 0.114548, 0.116941, 0.12096, 0.127723", \
              "0.11661, 0.118676, 0.121674, 0.126264, 0.133559");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0950931, 0.0953732, 0.0960821, 0.0971038, 0.0992905", \
              "0.0945912, 0.0949433, 0.0956542, 0.0970627, 0.0989107", \
              "0.0941795, 0.0948807, 0.0955367, 0.0966118, 0.0988005", \
              "0.0948782, 0.0953552, 0.0962866, 0.0974492, 0.0994158", \
              "0.096731, 0.0974485, 0.0984905, 0.100016, 0.102587");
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
              "0.23049, 0.252181, 0.292811, 0.364158, 0.491695", \
              "0.245214, 0.268613, 0.310202, 0.379966, 0.507619", \
              "0.289421, 0.312215, 0.350571, 0.421676, 0.552199", \
              "0.408962, 0.43239, 0.475353, 0.542557, 0.673029", \
              "0.634448, 0.666137, 0.722398, 0.81096, 0.953932");
          }
          cell_fall ("delay_template") {
            values ( \
              "0.251753, 0.266086, 0.292163, 0.338541, 0.420381", \
              "0.267346, 0.281675, 0.308482, 0.354358, 0.436117", \
              "0.311216, 0.325312, 0.351035, 0.397106, 0.479324", \
              "0.43655, 0.450594, 0.477181, 0.521278, 0.602162", \
              "0.658957, 0.67493, 0.706468, 0.761358, 0.852382");
          }
          rise_transition ("delay_template") {
            values ( \
              "0.102315, 0.115164, 0.144835, 0.211013, 0.371684", \
              "0.100585, 0.115445, 0.145167, 0.21119, 0.371686", \
              "0.0984191, 0.112985, 0.142058, 0.209508, 0.37181", \
              "0.102301, 0.116832, 0.146655, 0.210699, 0.371594", \
              "0.149012, 0.164438, 0.193785, 0.251073, 0.396425");
          }
          fall_transition ("delay_template") {
            values ( \
              "0.0734627, 0.0800366, 0.0990319, 0.139934, 0.21776", \
              "0.071056, 0.0816333, 0.101881, 0.140221, 0.217815", \
              "0.0717508, 0.081256, 0.0976502, 0.138847, 0.220061", \
              "0.0697756, 0.0786601, 0.0996206, 0.134405, 0.214783", \
              "0.0990781, 0.104823, 0.123412, 0.164264, 0.243602");
          }
        }
        internal_power () {
          related_pin : "A[3]";
          rise_power ("energy_template") {
            values ( \
              "0.11247, 0.113848, 0.116077, 0.119715, 0.126356", \
              "0.112693, 0.112978, 0.115928, 0.119886, 0.126074", \
              "0.11203, 0.113293, 0.115648, 0.119551, 0.126039", \
              "0.113329, 0.114548, 0.116941, 0.12096, 0.127723", \
              "0.11661, 0.118676, 0.121674, 0.126264, 0.133559");
          }
          fall_power ("energy_template") {
            values ( \
              "0.0950931, 0.0953732, 0.0960821, 0.0971038, 0.0992905", \
              "0.0945912, 0.0949433, 0.0956542, 0.0970627, 0.0989107", \
              "0.0941795, 0.0948807, 0.0955367, 0.0966118, 0.0988005", \
              "0.0948782, 0.0953552, 0.0962866, 0.0974492, 0.0994158", \
              "0.096731, 0.0974485, 0.0984905, 0.100016, 0.102587");
          }
        }
      }
    }
  }
}
