/* Test library of tests/test_sdf.py: one xnor2_1 with made-up 3 by 3 tables whose
   corners all differ, conditional groups on A, default groups on A and B, and
   transitions of B that differ from those of A. */
library ("tundra_sdf_tiny") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5");
    index_2 ("0.001, 0.004, 0.01");
  }
  cell ("sky130_fd_sc_hd__xnor2_1") {
    area : 8.7584;
    pin ("A") {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
    }
    pin ("Y") {
      direction : output;
      function : "(!A&!B) | (A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.030, 0.052, 0.095", \
            "0.041, 0.066, 0.112", \
            "0.063, 0.091, 0.140" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.060, 0.085, 0.135", \
            "0.070, 0.095, 0.145", \
            "0.090, 0.115, 0.165" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.025, 0.044, 0.081", \
            "0.037, 0.058, 0.097", \
            "0.058, 0.082, 0.124" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.055, 0.075, 0.115", \
            "0.066, 0.086, 0.126", \
            "0.084, 0.104, 0.144" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.045, 0.078, 0.142", \
            "0.058, 0.093, 0.160", \
            "0.084, 0.121, 0.192" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.060, 0.085, 0.135", \
            "0.070, 0.095, 0.145", \
            "0.090, 0.115, 0.165" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.028, 0.047, 0.086", \
            "0.040, 0.061, 0.102", \
            "0.062, 0.086, 0.131" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.055, 0.075, 0.115", \
            "0.066, 0.086, 0.126", \
            "0.084, 0.104, 0.144" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.030, 0.052, 0.095", \
            "0.041, 0.066, 0.112", \
            "0.063, 0.091, 0.140" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.060, 0.085, 0.135", \
            "0.070, 0.095, 0.145", \
            "0.090, 0.115, 0.165" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.025, 0.044, 0.081", \
            "0.037, 0.058, 0.097", \
            "0.058, 0.082, 0.124" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.055, 0.075, 0.115", \
            "0.066, 0.086, 0.126", \
            "0.084, 0.104, 0.144" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.045, 0.078, 0.142", \
            "0.058, 0.093, 0.160", \
            "0.084, 0.121, 0.192" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.060, 0.085, 0.135", \
            "0.070, 0.095, 0.145", \
            "0.090, 0.115, 0.165" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.028, 0.047, 0.086", \
            "0.040, 0.061, 0.102", \
            "0.062, 0.086, 0.131" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.055, 0.075, 0.115", \
            "0.066, 0.086, 0.126", \
            "0.084, 0.104, 0.144" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.027, 0.048, 0.090", \
            "0.038, 0.061, 0.106", \
            "0.059, 0.086, 0.133" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.070, 0.100, 0.150", \
            "0.080, 0.110, 0.160", \
            "0.100, 0.130, 0.180" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.022, 0.040, 0.077", \
            "0.034, 0.054, 0.093", \
            "0.055, 0.078, 0.119" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.050, 0.070, 0.110", \
            "0.060, 0.080, 0.120", \
            "0.078, 0.098, 0.138" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.042, 0.074, 0.137", \
            "0.055, 0.089, 0.155", \
            "0.080, 0.117, 0.186" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.070, 0.100, 0.150", \
            "0.080, 0.110, 0.160", \
            "0.100, 0.130, 0.180" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.026, 0.045, 0.083", \
            "0.038, 0.059, 0.099", \
            "0.060, 0.083, 0.127" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.05, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01");
          values ( \
            "0.050, 0.070, 0.110", \
            "0.060, 0.080, 0.120", \
            "0.078, 0.098, 0.138" \
          );
        }
      }
    }
  }
}
